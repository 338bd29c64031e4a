# Canceller path gain at the full tap

The bench `path_gain` measures the canceller path alone, from the tap pins to the differential
current into `out`, once by .ac and once by a transient at 1.5 V peak per tap pin, at 915 MHz. Both
outputs are held at their operating point by ideal sources through 0 V sense sources, so `out` does
not swing and the LNA's input stays quiet (its differential voltage reads 0 in both analyses). The
transient's gain is read over the last 4 of 16 carrier periods against the tap pins over the same
window, so the two analyses share their phase reference. Two cases run at each corner: full code
(63, 63) at step 0, and the step and code that `cancel_915` selected at that corner in the CI run
on the extracted vm at commit `b69e1df`, whose circuits are the ones measured here.

## Seen

`signoff sim` of `path_gain`, one corner at a time, on a copy of commit `1de2c1f` with the bench
added (extracted vm, schematic netlists of the other cells). The change is the transient's gain
over the .ac gain. The limit is 1%.

| corner | case | step | code | .ac (mS) | transient (mS) | change (%) | phase (deg) |
|---|---|---|---|---|---|---|---|
| tt | selected | 1 | 61, -13 | 1.1082 | 1.0972 | -0.99 | -0.11 |
| tt | full | 0 | 63, 63 | 2.0744 | 2.0399 | -1.66 | -0.12 |
| ss_cold | selected | 1 | 61, -13 | 1.0496 | 1.0426 | -0.67 | -0.07 |
| ss_cold | full | 0 | 63, 63 | 2.1789 | 2.1491 | -1.37 | -0.30 |
| ss_hot | selected | 0 | 52, -8 | 1.0288 | 1.0125 | -1.58 | -0.28 |
| ss_hot | full | 0 | 63, 63 | 1.9464 | 1.9132 | -1.70 | -0.35 |
| ff_cold | selected | 1 | 54, -13 | 1.1776 | 1.1624 | -1.29 | -0.13 |
| ff_cold | full | 0 | 63, 63 | 2.2455 | 2.2027 | -1.91 | +0.10 |

Full code at step 0 misses the limit at every corner, and so does the selected code at ss_hot and
ff_cold. The gain had stopped moving (0.011% or less between the last two windows) and each tap
pin carried 1.500 V peak. Each corner took 13 to 14 minutes, two corners side by side.

## Cause

The same transient gives each block's own change, from the differential phasors at the divider
(x), the follower (b) and the VM gates against their .ac values. The VM's is its current over its
gate drive, the two axes' gate changes weighted by their code magnitudes.

| corner | case | divider (%) | follower (%) | polyphase I, Q (%) | VM (%) |
|---|---|---|---|---|---|
| tt | selected | -0.05 | -0.21 | -0.18, -0.18 | -0.56 |
| tt | full | -0.10 | -0.37 | -0.29, -0.20 | -0.96 |
| ss_cold | selected | -0.04 | -0.17 | -0.10, -0.20 | -0.36 |
| ss_cold | full | -0.10 | -0.30 | -0.13, -0.10 | -0.86 |
| ss_hot | selected | -0.13 | -0.65 | -0.17, -0.28 | -0.62 |
| ss_hot | full | -0.13 | -0.65 | -0.15, -0.12 | -0.79 |
| ff_cold | selected | -0.05 | -0.16 | -0.32, -0.19 | -0.79 |
| ff_cold | full | -0.10 | -0.27 | -0.51, -0.26 | -1.16 |

The VM pairs compress most, at every corner. The follower is second, and at ss_hot (vddh 3.0 V,
85 C) it compresses as much as the VM, 0.65% with 1.02 V peak to peak on each side of b. The
polyphase is passive, so we read its loss as its load's, the VM gates' capacitance moving with
0.19 to 0.25 V peak to peak on each gate at step 0, and the divider's 0.1% at step 0 as its
switches' junctions. Neither of these two was separated further.

The transient's own error is small against these. With the tap at 50 mV peak per pin the same
bench reads at most -0.05% and -0.02 deg (tt and ss_hot, both cases), so the figures above are
compression. Two traps of the measurement gave larger errors on the way. Gear's second order
misreads a capacitor's current at the carrier by about (w h)^2 / 3: a plain RC at 915 MHz read
0.55% off at the 40 steps per period of the cancel benches and 0.04% at 160, which the bench takes.
And `tone` leaves out a step that the window's edge cuts, which moved the gain by 0.27% between two
windows, so the bench puts the points on whole multiples of the step before it reads them.

## Fix

Open. No circuit was changed. The canceller path alone loses up to 1.6% at a selected code (ss_hot),
half of the 3.25% that the error budget carries as the large-signal error of the whole
cancellation, and the VM pairs and the follower hold most of it. The cancel benches read their
transients at 40 steps per period through the same windows, so their transient residues and
`leak_ls_change_pct` carry errors of both kinds, of a size not measured here.

**Later.** In the clean-clone run at `8af8468` (buffer sink at 28 units, the new `vmbias`, extracted
vm), the row `path_large_signal` runs the full-code case alone and reads a vector error of 1.53 /
1.44 / 1.66 / 1.70% at tt / ss_cold / ss_hot / ff_cold (magnitude -1.52 / -1.33 / -1.56 / -1.70%).

**Attempts.** Three were made on the design of commit `32a2c47`, each in a note of its own. The
class-AB sink's drive at 12u took the worst corner from 1.70% to 1.47% and was kept (note
`hvbuf-sink-drive-compression`). vcm 15 mV lower gave ff_cold 0.15% more and cost the tails at
ss_hot their 50 mV (note `vm-compression-vcm`). `out` held higher in the bench showed how much of
the VM's share the pair's room decides and how much is the degenerated pair's own (note
`vm-compression-out-level`).
