# vm: out capacitance is large and moves with code

Seen: at 915 MHz the array loads each out with 1.60 pF at code 0 and 1.34 pF at full code,
and at full code with a 7 mS real part (Cgd feedback to the gates through the pairs' gm),
the 60 fF wire estimate included (scratch AC drive of out_p, tt).

Cause: each out carries 252 pair drains (straight and crossed, both axes), W = 6 um each:
the Gilbert form doubles the drain width that the 13 mA per axis at Vov <= 0.15 V needs.

Fix: not made here. The LNA must absorb it (for example resonate out) and its gain change with
code (R7) must be checked with this load; smaller W means Vov above 0.15 V.

## The drawn VM's out wiring

Seen: with the drawn VM's out carrying 1.2 pF of wiring (first layout), `lna_ac` at tt gave
13.14 dB at full code and 15.85 dB disabled (worst over the band) against 14.24 dB and 18.45 dB on
the schematic; the second layout (0.85 pF) gave 14.02 dB and 16.81 dB.

Cause: the extra capacitance moved out's resonance with the 29.3 nH centre-tapped inductor below the
band.

Fix: the inductor at 7 turns and 430 um inner diameter (21.1 nH by the lumped model). A sweep of its
geometry on the extracted netlist at tt (the `lna_ac` deck's disabled and full-code .ac, outside
signoff) gave at 860/915/960 MHz:

| turns, inner diameter | L (nH) | disabled (dB) | full code (dB) |
|---|---|---|---|
| 8, 460 um | 29.3 | 17.32 / 16.59 / 15.85 | 13.90 / 13.55 / 13.14 |
| 7, 460 um | 22.8 | 18.33 / 18.21 / 17.83 | 14.74 / 14.69 / 14.50 |
| 7, 430 um | 21.1 | 18.04 / 18.18 / 18.00 | 14.59 / 14.67 / 14.57 |
| 7, 400 um | 19.5 | 17.49 / 17.90 / 17.96 | 14.31 / 14.53 / 14.54 |

The first row is the first layout's extraction; the others the second's.
