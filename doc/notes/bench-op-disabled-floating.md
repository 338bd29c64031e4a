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
