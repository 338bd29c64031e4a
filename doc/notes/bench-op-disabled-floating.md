# Operating point with the canceller disabled did not converge at ss_cold

**Seen.** First full `signoff run` (commit ad4e28e): `ratings` (its disabled-state calibration) and
`vm_range` at ss_cold stopped with "Dynamic gmin stepping failed; True gmin stepping failed; source
stepping failed; Transient op started". The benches treat the transient fallback as a failure, so
the rows gave no value. One such operating point took 485 s.

**Cause.** With `sic_en` low the VM's tails are off; the pair devices' source nodes and the
degeneration resistors between them are then tied to nothing but sub-threshold currents, which at
-40 C are too small to fix their voltage, and the matrix is near singular.

**Fix.** `rshunt=1e12` (1 Tohm from every node to ground, 1 pA per volt) in the configuration's
[spice] options and in the command benches' decks: the same deck then converged in 11 s. This is a
solver aid, not a design fix: the floating sources are real in the circuit. Whether they should get a
defined level when disabled (a weak keeper, or tails parked at a trickle) is open for the corners
issue; `ratings` in the disabled state reads them as the simulator settles them.

**Later.** With `vmbias`, a low `sic_en` stops ivm, so vcm falls (0.21 V at ss_cold) and every VM
device is held off from its gate; the VM's source nodes then settle near 0.1 V. The whole core's
operating point with the canceller disabled at ss_cold converged without `rshunt` (one `op` outside
signoff on the schematic netlists of commit `59d6c93`). The option stays in the configuration until
every bench has been run without it.

**Without the option, all benches.** `startup`, `power`, `lna_stb`, `lna_ac` and `noise` were run
without `rshunt` at tt, ss_cold, ss_hot and ff_cold (`signoff sim`, schematic view, a copy of commit
`f0b2d22`). Every operating point needed gmin stepping with or without it. At ss_cold three of the
five (the disabled states of `lna_stb`, `lna_ac` and `noise`) fell back to a transient operating
point, so the option is still needed. There the nodes held only by leakage settle where the option
puts them: vcm and the VM gates at 0.069 V with it and 0.211 V without, the VM's source nodes at
6 mV against 96 mV. The figures that these runs could compare moved by at most 0.022% (`startup`),
0.003% (`power`) and, at ss_cold with the canceller disabled and from the fallback operating point, 1.0% of the loop gain at 1 GHz.
We keep the sources without a DC path when disabled on purpose: a keeper on them would let the
tap's swing on the VM gates draw current through the pairs.
