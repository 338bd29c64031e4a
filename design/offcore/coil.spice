* coil: the input matching coil of one LNA side, outside the core (off-chip lumped model).
* A lumped inductor with its series loss: L = 11 nH, Q = 15 at 915 MHz,
* Rs = 2 pi 915 MHz x 11 nH / 15 = 4.22 ohm (frequency-independent series resistor).
* L was chosen with the LNA's shunt capacitor CS (1.06 pF with Rf 0.75 kohm) for S11 over 860-960 MHz.
* Ideal elements: it models a part outside the core.
.subckt coil a b
Lcoil a m 11n
Rloss m b 4.22
.ends coil
