# The DC path's common-mode loop had 29 degrees with the real VM on out

**Seen.** `lna_stb` at tt (work tree before commit `59d6c93`), loop broken at the feed's gate (the core's 0 V probe between `cmd` and
`cmg`): phase margin 29 deg with the canceller enabled at full code, 89 deg disabled. The block
bench with a VM stand-in had given 57 deg.

**Cause.** With the VM drawing 20 mA through the feed, the feed's gm and the loop's crossing rise
tenfold over the disabled state, to about 7 MHz, where the second stage's output pole (a 28 uA stage
driving the 3000 um feed gate) already costs 70 deg.

**Fix.** Miller capacitor 5.4 to 12 pF and the second stage at 56 uA (M9 twice as wide, M8 twice as
wide to stay balanced): 69 deg enabled and 91 deg disabled at tt (`lna_stb`, schematic).
