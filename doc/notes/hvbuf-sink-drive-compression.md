# The follower's share of the path's compression and the sink's drive

**Seen.** `path_gain` on the design of commit `32a2c47` (extracted vm) reads the canceller path's
gain at the full tap 1.44-1.70% off its .ac gain at full code, step 0. The follower's own share is
0.28-0.62% of it, the most at ss_hot (vddh 3.0 V, 85 C).

**Cause.** The class-AB sink takes over part of the polyphase's load current, so the follower's
current swings less. Its gate is driven from the opposite x through Ck and led by Rk. With Ck at
10u x 10u the sink's swing covered too little of the load, and the follower's Vgs still moved with
the load current.

**Attempt.** Ck swept from 10u to 17u on a side, with everything else as committed. The table gives
the vector error of the path and the follower's share (transient against .ac). Each entry is one
`signoff sim signoff/solsic.toml path_gain --corner C` on a copy of `32a2c47` that differed only in
Ck. The 10u column is the same bench on the commit itself.

| Ck (side) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 10u, path error | 1.53% | 1.44% | 1.66% | 1.70% |
| 10u, follower | -0.37% | -0.35% | -0.62% | -0.28% |
| 12u, path error | 1.23% | 1.21% | 1.22% | 1.47% |
| 12u, follower | -0.10% | -0.15% | -0.26% | -0.05% |
| 14u, path error | 1.37% | 1.66% | 1.35% | 1.56% |
| 14u, follower | -0.20% | -0.50% | -0.39% | -0.11% |
| 17u, path error | 2.15% | 3.10% | 2.28% | 2.18% |
| 17u, follower | -0.83% | -1.67% | -1.19% | -0.62% |

Past 12u the sink takes more than the load's current, and its own square law at the larger gate
swing takes over. The divider's share follows the follower's input (0.06-0.10% at 12u, 0.21-0.41%
at 17u).

**Fix.** Ck at 12u x 12u (about 216 fF). The worst corner is now ff_cold at 1.47%, of which the
VM takes 1.07% and the polyphase's I side 0.37% (note `vm-compression-pair-room`). The follower no
longer decides the figure, and the row `path_large_signal` stays open.
