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

**Later.** The dummy ring now keeps two tail fingers beside each unit row and no other device (note
`vm-layout`, section Dummies), and the extracted array holds 2,364 MOS devices, 36 of them dummies,
with the same capacitors. `signoff sim signoff/solsic.toml lna_ac --corner tt` ran on two scratch
copies of the working tree over 1de2c1f that differed only in the layout, three times each in turn,
with the load average between 8 and 12 from other work on the 8 cores. Both lna_ac decks were then
run side by side with ngspice alone, under a load near 13, and so was the transient of cancel_915
at tt at the code (59, -12) that an earlier run of the bench had picked, with the same netlists.

| At tt, extracted vm | 50 full dummies | Two fingers beside the rows |
|---|---|---|
| lna_ac, signoff sim, wall clock (three runs) | 135, 164, 160 s | 125, 116, 159 s |
| lna_ac, signoff sim, CPU (three runs) | 134, 162, 157 s | 124, 115, 156 s |
| lna_ac, ngspice alone, CPU, side by side | 156 s | 139 s |
| cancel_915 transient, ngspice alone, CPU, side by side | 229 s | 190 s |
| lna_ac least gain, disabled canceller | 17.997 dB | 17.998 dB |
| lna_ac least gain, full code | 14.587 dB | 14.588 dB |
| lna_ac largest S11 | -8.630 dB | -8.623 dB |

The printed figures agree within 0.007 dB, and the two transients' out_p and out_n within 0.01 mV.
Side by side, lna_ac (four operating points, each followed by a 21-point AC sweep) saves 11% of
its CPU time and the transient 17%. The runs one after the other vary more with the machine's load
than with the layout.

**Clean-clone run at `8af8468`.** With the code pins changed without `reset`, the new dummy ring and
the rows `path_gain` and `vm_margins` added, `make check` took 5327 s (89 minutes), with one long
simulation and a helper's runs beside it. Each cancel run took 15 to 26 minutes (the longest two ran
their transient twice as long since the residue still moved), so the trim's saving is lost in the
load of eight simulations at once, and the bench limit of 30 minutes is near.
