# Cancellation error budget

The canceller nulls the carrier at `out` to the extent that the selected vector matches the leak.
Each item below is a residue as a share of the carrier at `out` (with the canceller enabled at zero
magnitude). The items add linearly to a worst case and in quadrature to a typical one; 25 dB is a
3.2% residue, and the plan asks the linear sum to stay under 4.4% (27 dB).

## Items

| item | share | source |
|---|---|---|
| quantization, 0.5 sqrt(g_I^2 + g_Q^2) LSB over a vector of at least 47 LSB | 1.75% | stronger over weaker axis up to 1.31 (`vm_range`, ff_cold, 860 MHz, `.ci/run` at commit `0827df4`) |
| I/Q amplitude from RC spread | in the line above | the full scale per axis spreads 0.94-1.31 between the axes over corners and band (`vm_range`); the code pick sees it |
| DAC mismatch after the +-1 LSB search, 3 sigma | 0.44% | largest carry, sigma 0.069 LSB on the worse axis (`benches/blocks/vm_mismatch.py`, ten seeds, tt, schematic netlists of commit `59d6c93`) |
| drift over +-10 K after a trim | 1.17% | trim at 27 C gives 46.4 dB in .ac; the same code gives 44.9 dB at 17 C and 38.6 dB at 37 C, whose whole residue is taken (`benches/blocks/drift.py`, tt, 915 MHz, schematic netlists of commit `59d6c93`) |
| large-signal change of the path at the selected code, after the model's large-signal term | 0.09% | the model's term against the transistors' change at full code and step 0, tap pins to the current into a held `out`, as one vector: 0.06% (tt), 0.09% (ss_cold), 0.05% (ss_hot), 0.06% (ff_cold); the selected codes read below full code in note `path-large-signal` (`path_gain` and the model of `cancel_915`, `.ci/run` at commit `d2a7ce3`, extracted vm) |
| model | 0.63% | the largest gain and phase differences of the model at the twelve hold-out codes, 0.039 dB (ss_hot) and 0.25 deg (ff_cold), taken together as one vector (`model_agree`, `.ci/run` at commit `4954018`) |

| sum | share | cancellation |
|---|---|---|
| linear | 4.1% | 27.8 dB |
| root sum of squares | 2.2% | 33.0 dB |

## What it says

The linear sum reaches 27 dB. The path's large-signal change, 1.2% to 1.5% of the carrier at full
code over the corners (row `path_large_signal`), was the largest item while the model picked codes
from small-signal gains, and it put the sum at 5.5% (25.3 dB). The model now carries an odd-order
term of the path fitted from a block transient, and its code nulls the leak at the carrier's level;
what the term leaves is under 0.1% (note `model-large-signal`). Two items stay over their
allowances: the drift at +10 K (1.17% against 0.7%) and the model's agreement (0.63% against 0.6%).

The earlier reading of this line, 3.25%, took the gap between the transient and the .ac
cancellation at the same code. That gap also holds the transient's own numerical error. At the 40
steps per carrier period of the cancel benches, gear misreads a capacitor's current at the carrier
by about 0.8%. Rerun at 160 steps per period, the `cancel_915` transients at tt (step 1, code 61,
-13, extracted vm, copy of the work tree over `1de2c1f` with the buffer's sink at 26 units) gave
33.85 dB against 32.41 dB at 40 steps, with the reference 0.95% higher and the residue 4.06 mV
against 4.74 mV. The coarse step reads the transient cancellation low there, and the cancel rows keep
it for its run time (a 160-step transient took 750 s against about 200 s).

The unit size of the current arrays stays: mismatch is a third of its 0.8% allowance at the
present unit (6u/0.13u pairs, 8u/0.5u tails, 3.9 kohm degeneration per unit). The VM's share of the
large-signal change asks for a wider linear range per unit (more degeneration, or a smaller gate
swing with more units), which is the next change to weigh against the noise.
