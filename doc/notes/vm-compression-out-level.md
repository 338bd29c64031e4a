# How much of the VM's compression the level of out decides

**Seen.** After the attempts of notes `hvbuf-sink-drive-compression` and `vm-compression-vcm`,
the VM's pairs still lose 0.7-1.1% of their gain at the full tap (full code, step 0), and the path
misses the row `path_large_signal` (1%) at every corner.

**Attempt.** The bench `path_gain` holds `out` at its operating point by ideal sources. A copy of
the bench held it 0.1 V and 0.3 V higher, which gives the pair devices that much more Vds and
leaves everything else in place. This is the room that a higher common mode of `out` would give,
without the LNA's own self-bias. `signoff sim` on copies of `32a2c47` (Ck at 10u, as committed
there).

| corner | hold | path error | VM | polyphase I / Q |
|---|---|---|---|---|
| tt | at the operating point | 1.53% | -0.87% | -0.22% / -0.14% |
| tt | +0.3 V | 1.24% | -0.69% | -0.09% / -0.03% |
| ss_hot | at the operating point | 1.66% | -0.69% | -0.13% / -0.10% |
| ss_hot | +0.1 V | 1.57% | -0.65% | -0.09% / -0.05% |
| ff_cold | at the operating point | 1.70% | -1.05% | -0.38% / -0.17% |
| ff_cold | +0.1 V | 1.28% | -0.83% | -0.14% / -0.04% |
| ff_cold | +0.3 V | 1.22% | -0.78% | -0.11% / -0.03% |

**Cause.** Two parts. The pair's Vds at the peaks gives the part that the hold removes: up to
0.27% of the VM's and 0.35% of the polyphase's at ff_cold. The rest, 0.7-0.8% with all the room that
0.3 V gives, is the degenerated pair's own: each unit sees 0.22 V peak across its gates against a
linear range of about 0.55 V (3.9 kohm between the sources, 95 uA). Adding the follower's and the
divider's shares at Ck 12u to the +0.3 V figures puts the path at about 1.0% at tt and ff_cold, so
even the higher `out` leaves the row at its limit.

**Fix.** None in this design. `out`'s level is the LNA's own Vgs, and raising it takes the coupling
capacitor and the common-mode reference of the plan's third version. The VM's own part falls only
with a larger linear range at the same gate swing, which redraws the unit. Both belong to the
change that gives the VM one tail per pair, and the row stays in `signoff/pending` until then.
