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
| large-signal error at the selected code | 3.25% | transient residue less the .ac residue at the same code, worst of the cancel benches: 915 MHz at ff_cold, 28.98 dB against 50.37 dB (`.ci/run` on a clean clone at commit `0827df4`) |
| model | 0.6% | the plan's allowance; the model is not built |

| sum | share | cancellation |
|---|---|---|
| linear | 7.2% | 22.8 dB |
| root sum of squares | 3.9% | 28.1 dB |

## What it says

The linear sum misses 27 dB and 25 dB. One item is far over its allowance: the large-signal error
of the path at the selected code, 3.25% against the plan's 0.5%. The transient cancellation rows are
still met at every corner (29.0 dB and more), because the other items rarely add at their worst,
but the budget shows no margin. The large-signal error is read as the gap between the transient and
the .ac cancellation at the same code; it holds the LNA's own large-signal Norton current as well as
the canceller's compression, and the two are not separated yet. Drift at +10 K is the second item
over its allowance (1.17% against 0.7%).

The unit size of the current arrays stays: mismatch is a third of its 0.8% allowance at the
present unit (6u/0.13u pairs, 8u/0.5u tails, 3.9 kohm degeneration per unit). A smaller unit would
save gate capacitance at the polyphase, which would help the noise; that trade is left until the
large-signal error is understood, since it decides the budget.
