# lna bench: the RX source pulled the gate to ground

Seen: the first operating point of the LNA bench had out at 1.02 V and rx at 0.14 V, with the NMOS
off.

Cause: each 50 ohm half of the RX source went to ground, so through the coil it gave the
self-biased gate (DC = out) a 50 ohm path to ground.

Fix: the bench blocks DC in each half with an ideal 1 uF (-j0.17 ohm at 915 MHz). The level above
and every bench that drives rx must also present no DC path at rx, because rx sits at ~0.65 V.
