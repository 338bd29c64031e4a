# vm: out capacitance is large and moves with code

Seen: at 915 MHz the array loads each out with 1.60 pF at code 0 and 1.34 pF at full code,
and at full code with a 7 mS real part (Cgd feedback to the gates through the pairs' gm),
the 60 fF wire estimate included (scratch AC drive of out_p, tt).

Cause: each out carries 252 pair drains (straight and crossed, both axes), W = 6 um each:
the Gilbert form doubles the drain width that the 13 mA per axis at Vov <= 0.15 V needs.

Fix: not made here. The LNA must absorb it (for example resonate out) and its gain change with
code (R7) must be checked with this load; smaller W means Vov above 0.15 V.
