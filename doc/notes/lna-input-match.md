# lna: a series coil alone cannot match the LNA input

Seen: first half-circuit at tt (Rf ~ 300 ohm, G_m ~ 46 mS, 1.1 pF load). S11 stayed at or above
-4 dB for any series coil from 5 to 35 nH, and grew worse as L went up.

Cause: with a capacitive load at `out` the shunt-feedback input is inductive,
Zin = (Rf + Z_L)/(1 + G_m Z_L), which read 96 + j55 ohm at 910 MHz. A series inductor only adds to
that reactance. The real part was also above 50 ohm.

Fix: a 1.8 pF cap_cmim shunt at rx (CSP/CSN). With the series 11 nH coil it forms an L-match that
steps the ~100-ohm input down to 50 ohm. Rf is ~490 ohm. S11 is now <= -16 dB over 860-960 MHz.
Shunt C and Rf trade gain against the Norton current: more Q at the gate raises both. The point
was picked for i_N <= 2.0 mA (1.96 mA at tt).
