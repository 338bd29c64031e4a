# ratings gave no value: the saved follower current had another name

**Seen.** A whole `signoff run` on the work tree before commit `59d6c93`: `ratings` exited 1 at every
corner, "follower current @n.xcore.xhvbuf.xmfp.nsg13_hv_nmos[ids] is not in the simulation".

**Cause.** ngspice writes a saved device current to the raw file as `i(@device[ids])`; the bench
looked it up without the `i(...)`.

**Fix.** The bench strips `i(...)` as it strips `v(...)`. `ratings.hvbuf_imin_ratio` is now read:
0.41 (ss_hot) to 0.59 (ff_cold) (`.ci/run` on a clean clone at commit `0827df4`).
