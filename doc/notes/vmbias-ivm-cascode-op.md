# A cascode on ivm with its gate at vcm broke the operating point

**Seen.** To make the VM's tail independent of vdd, `vmbias` was given an NMOS cascode between its
PMOS diode and the `ivm` pin (32u/0.13u, gate at vcm), so that ivm sat one Vgs under vcm instead of
at vdd minus the diode's Vsg. It held the tail per axis within -2.1% and +1.9% of tt at ss_cold,
ss_hot and ff_cold (an operating point at code 0 of the whole core on schematic netlists, a copy of
commit `1de2c1f`, not a sign-off bench). Every operating point of that circuit needed source
stepping or fell back to a transient one. `vm_range` at tt (`signoff sim`, extracted vm) stopped
at its first guess with "Dynamic gmin stepping failed; True gmin stepping failed", and
`core_corner.py` fell back to a transient operating point at six of its eight corners, each taking
minutes instead of seconds. With the canceller disabled the op at ss_cold also fell back to a
transient one.

**Cause.** Not isolated. The cascode's gate hangs on vcm, which the chain through the cascode
itself feeds, so the circuit has a state with no current. A start-up current into vcm of 0.3 to
2 uA (0.5u/10u PMOS), 5 uA (0.5u/2u) or a kicker that turns off once the chain runs did not help;
17 uA always on (1u/1u) converged at tt but moves vcm by 25 mV and with vdd. When disabled the
`ivm` pin floated between two off devices.

**Fix.** Not adopted. `vmbias` keeps its diode on `ivm`, and the tail's remaining spread stays open
(note `vm-tail-slow-corners`, Later). A cascode on ivm needs a gate bias that does not depend on the
chain it starts, or a start-up that the solver passes at every corner, and a pull-down on `ivm`
when disabled.
