# CI time doubled with the extracted vector modulator

**Seen.** `.ci/run` on a clean clone took 45 minutes at `0827df4` (schematic view) and 86 minutes at
`b69e1df`, where every row simulates the extracted `vm`, although the trim search had meanwhile
dropped its gmin-stepping operating points (note `trim-ac-op-cost`). One `cancel_915` transient at
tt took 243 s of CPU with the extracted netlist, under a load of eight simulations.

**Cause.** Magic extracts every finger as a device of its own and the dummy units as devices with
all four terminals on vss: the extracted array holds 3128 MOS devices (800 of them dummies) against
the schematic's 1320, with 18,241 capacitors. Every operating point and time step evaluates them
all.

**Tried.** A script that merged parallel fingers into one device (w summed, ng counted, junction
areas summed by orientation) and dropped the dummies brought the array back to 1320 devices and the
same transient to 150 s of CPU, but it is not the same circuit: the transient residue at the same
code read 12.6 mV against 4.7 mV, and a test pair of two 3 um fingers against one 6 um device with
ng=2 (same junction areas) gave the same DC current and an AC current 20% apart in its imaginary
part. It was not built.

**Open.** Dropping the dummies alone (devices with every terminal on vss) through the project's own
extracted netlist would be exact and save about a quarter of the devices; the model pick of the next
issue replaces the trim searches, which are most of the run.
