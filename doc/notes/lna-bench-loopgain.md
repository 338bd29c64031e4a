# lna bench: loop gain read wrong while the RX source was still driving

Seen: the double injection at fb_p gave |T| = 0.39 at 10 MHz and no unity crossing. The same method
with the break moved to the drain end of RF gave 1.6 and a 30 deg margin. On an ideal VCCS loop
(T = 1.10) both break points agreed.

Cause: the RX source kept its ac 1 during the two injection runs, so each run held a second
excitation.

Fix: vin acmag = 0 for the injection runs. Both break points now agree at tt: |T| = 1.02 at 10 MHz,
one unity crossing at 75 MHz, phase margin 166 deg.
