# hvbuf: a small coupling cap hardly moved the class-AB sink

**Seen.** First class-AB cut: sink gate coupled from the opposite x through 45 fF of cap_cmim and
biased from vbh through 100 kohm. At tt the sink gate carried 1.2% of the opposite x (.ac), the
sink's current rose only to 1.82 mA from 1.69 mA, and the follower still fell to 0.11 of its DC
(`tap_corners`, tt, schematic, work tree on commit 7a1c030).

**Cause.** The sink's drain is b, which swings in antiphase to its gate drive at about 0.8 of x.
Its gate-drain capacitance then takes almost as much charge as the coupling cap gives, and the
gate-source capacitance (~0.24 pF) takes the rest.

**Fix.** 150 fF (cap_cmim 10u x 10u): the gate carries 0.12-0.17 of the opposite x. 96 fF left the
follower at 0.28-0.32 of its DC and 150 fF at 0.52-0.62, with the bias resistor of the next note.
