# Benches named schematic devices that extraction renumbers

**Seen.** With `vm`'s layout key in `signoff/solsic.toml`, `vm_range` at tt stopped with "no such
device or model name n.xcore.xvm.xui0.xm3" (`signoff sim`, extracted view, a copy of the work tree
over `f0b2d22`), and `startup`'s VM margin probes named the same devices.

**Cause.** The extracted array is flat and Magic numbers its devices (`x25`); it also splits every
finger into a device of its own and may give a device its source and drain the other way round.
Probes by schematic path reach nothing there.

**Fix.** The benches find the VM's devices by their connections (`netlist_walk.vm_roles`: a pair
device has out on one side and a polyphase output at its gate, a tail has vss on one side and a
slice's tail-gate net at its gate), in either view. `vm_range` sums the drain current of every tail
of each axis; the margins left `startup` for a `vm_margins` bench that reads every conducting pair
and tail device.

**Open.** ngspice cannot address a device below a bus instance (`xui1[0]`) in `@name[param]`. In the
schematic view `vm_margins` therefore reads the 1-unit slices only, and `vm_range` would stop with an
error on the other slices' tails (it fails, it does not read low); the signoff runs use the
extracted view, where no name has brackets.
