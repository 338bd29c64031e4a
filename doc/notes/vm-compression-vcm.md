# The VM's compression and the pair's room under vcm

**Seen.** With the follower's share taken down (note `hvbuf-sink-drive-compression`), the
canceller path's gain at the full tap still reads 1.47% off its .ac gain at ff_cold, full code,
step 0. The VM's pairs take 1.07% of it and the polyphase's I side 0.37%. ff_cold is also the
corner where the pair devices keep the least saturation margin before any swing, 94 mV at full
code (`vm_margins` in the clean-clone run at `8af8468`).

**Cause.** Each gate swings 0.11 V peak and the source follows most of it, so the pair device's
Vds falls about 0.09 V at the peak, into the edge of triode at ff_cold. There its current and its
gate capacitance both move with the swing. The polyphase's share is that capacitance, seen as the
load of its I output.

**Attempt.** vcm 15 mV lower, so that the stack gives the pair what the tail gives up. The vcm
replica's diode MCM went from 48u to 72u (0.5u long), on top of Ck at 12u. `signoff sim` on a copy of
`32a2c47` with both changes gave the figures below.

| corner | bench | 48u | 72u |
|---|---|---|---|
| ff_cold | `path_gain`, path error | 1.47% | 1.32% |
| ff_cold | `path_gain`, VM / polyphase I share | -1.07% / -0.37% | -1.00% / -0.28% |
| ss_hot | `vm_margins`, tail at full code | 54.5 mV | 39.9 mV |
| ss_hot | `vm_margins`, pair at full code | 150.5 mV | 165.1 mV |

The 48u figures at ss_hot are from the clean-clone run at `8af8468`, whose vmbias is the same.

**Fix.** Not adopted. The gain at ff_cold is 0.15%, and the tails at ss_hot drop under the 50 mV
of the row `vm_margins`. The window that one vcm leaves is the one that note `crossed-corners`
describes; it is closed on both sides.
