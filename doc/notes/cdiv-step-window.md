# cdiv: range and largest step leave almost no room for a binary shunt divider

**Seen.** With equal binary weights the bench's best compromise at tt was a 21.11 dB range against a
2.46 dB largest step (limits 21 dB and 2.5 dB, plan's Budgets, divider row; design-review R10).

**Cause.** A shunt divider's gain is Cs/(Ctot0 + k Cu): its dB steps are largest at the first codes.
With a = Cu/Ctot0 the range is 20 log(1 + 31 a) and the first step 20 log(1 + a); range >= 21 dB needs
a >= 0.330 and a step <= 2.5 dB needs a <= 0.334. Any spread of the parasitics in Ctot0 (follower
input, switch caps) moves a across that window.

**Fix.** The LSB cap is made 0.87 Cu (613 fF against 705 fF), which evens the first two steps
(k = 0 -> 1 adds the LSB, k = 1 -> 2 swaps it for 2 Cu), and a is raised to ~0.35. Result (tap_tt
bench, tt): range 21.54 dB, largest step 2.33 dB, monotonic. A quick look outside the bench (tt netlists
with ss/ff MOS, wcs/bcs R and C, -40/85 C, not a signoff run) gave ranges 21.08-21.95 dB and largest
steps 2.24-2.41 dB: the margins stay small at every corner.
