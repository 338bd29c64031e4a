# Cancel benches on the model's pick: where the time went

**Seen.** With the trim search, a cancel run took 8 to 18 minutes and the seventeen of them 196 of
CI's 428 CPU-minutes (clean-clone run at `0253109`). Timing single decks of that run at tt, with
ngspice's `rusage`, showed three costs. Each ngspice start spends 5 to 8 s reading and expanding the
21k-line netlist. Each operating point of the whole core takes about 40 Newton iterations (2 to
4 s) from the nodesets of `Env.guess`, and 650 iterations (about 20 s) when it falls back to gmin
stepping. And a run that keeps every node (10,213 equations, 9,278 of them inside the extracted
VM) spends as long in the control language's loops over the sweeps as in the analyses: the
characterisation's deck took 178 s of CPU, and 87 s with a `save` of the eight nodes it reads
(same results to the last digit).

The residue of a cancel transient settles within about five carrier periods of the tap's start at
tt (cancel_915, code 59, -13: 4.29 mV over periods 3 to 6, 4.20-4.27 mV over every later window of
three periods). At ss_hot it keeps drifting slowly (cancel_960, code -23, 49: 1.70, 1.73, 1.75, 1.78,
1.81, 1.83 mV over windows of four periods from period 4 on, and about 2.0 mV after 72 periods),
while the reference at code 0 moves less than 0.1%.

**Cause.** The trim search cost a dozen ngspice starts and 40 to 60 operating points; the 36-period
transients were twice to six times the settling they read. The drift at ss_hot is a bias time
constant of the path under the full tap, not yet identified.

**Fix.** The bench characterises the model in its own run (twenty operating points in one deck),
takes the model's step and code, and runs the calibration of the step, code 0, the code and the code
+-1 LSB on each axis in one deck, the tap EMF and the RX phase computed from the calibration inside
ngspice. At ss_hot every operating point of that deck first fell back to gmin stepping (192 s), and
so did the characterisation's five divider cases: the nodesets from code 0 at step 0 held the
divider's switched nodes. Without them (`MOVES_WITH_CODE` now leaves out the divider's nodes too)
the same deck took 21 s of CPU with no fallback, and the characterisation kept one fallback, the
disabled case, with the same phasors to the sixth digit. The transients run 16 periods and read the last 4 against the 4 before, and
twice as long once when the residue still moves by more than 3%. The tone's window now cuts the
segments at its edges, which the shorter windows need (a window that dropped them read up to a
time step's share low). The trim search stays as `make trim`.

Single `signoff sim` runs of the first cut of this change, which still took a second operating point
at the code and kept the divider's nodes in the nodesets (copies of the work tree over `0253109`,
three or four simulations at once):

| bench, corner | step, code (model) | cancel_db | cancel_tran_db | run time (s) |
|---|---|---|---|---|
| cancel_915, tt | 1, 59, -13 (the trim's own) | 36.20 | 33.74 | 296 |
| cancel_860, ss_cold | 2, -41, -53 | 44.07 | 30.34 | 362 |
| cancel_915, ff_cold | 1, 52, -13 | 40.18 | 31.35 | 397 |
| desense, tt | 4, 60, -17 | 0.089 dB desense | | 574 |

**Open.** The drift at ss_hot is read at whatever period the 3% criterion stops, so the transient
part there reads up to about 0.7 dB higher than after 72 periods. The plan asks the bias time
constants that the carrier sees to settle to 0.1% before a bench measures.

**The trim search beside the model.** `make trim` on a copy of the work tree at `0e743d1` (tt,
extracted vm) ran each cancel bench with the model's pick and then with the trim search on the same
header and netlist:

| bench | model: step, code | trim: step, code | cancel_db, model / trim | cancel_tran_db, model / trim | .ac batches, model / trim |
|---|---|---|---|---|---|
| cancel_860 | 1, -29, -51 | 1, -29, -51 | 36.875 / 36.875 | 36.875 / 36.875 | 1 / 11 |
| cancel_915 | 1, 59, -13 | 1, 59, -13 | 36.203 / 36.202 | 33.741 / 33.741 | 1 / 11 |
| cancel_960 | 1, -23, 54 | 1, -23, 54 | 39.095 / 39.095 | 33.854 / 33.854 | 1 / 12 |
