# lna_stb stopped on a band-pass loop gain

**Seen.** `lna_stb` at tt after the inductor went onto `out` (work tree before commit `59d6c93`):
the post script failed, "loop gain at 10 MHz has phase -91.8 deg: not a negative-feedback loop
gain". With the common-mode loop added, the same check failed at 100 kHz with |T| 87 and -90.4 deg.

**Cause.** The check assumed the loop gain lies near 0 deg at the sweep's first point. The tank on
`out` makes the LNA's loop gain band-pass, and the common-mode loop's dominant pole sits near 4 kHz,
so both read about -90 deg at their first point although both are negative feedback.

**Fix.** The sweep starts at 10 Hz, where both loops read near 0 deg, and the check stays as it was
(a sign error still fails). The least margin is 57.9 deg, the common-mode loop at ff_cold
(`.ci/run` on a clean clone at commit `0827df4`).
