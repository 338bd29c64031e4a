# The model's large-signal terms and the LNA's noise

**Seen.** The model picked its codes from small-signal gains. At 960 MHz and tt (clean-clone run at
`9e00c4e`) it took step 1, code -23, 54; the transistors' transient at that code left 4.0 mV against
a 198 mV carrier (33.8 dB) while `.ac` at the code +-1 LSB gave 39.5 dB. The canceller path passes
1.23% less at the full tap than in `.ac` (`path_gain`, tt), so a code picked on small-signal gains
stops short of the large-signal null by about that share of the leak.

**Cause.** The model had no large-signal term for the path or for the LNA, and no noise.

**Fix.** `characterise` adds two block decks (`model/blocks.inc`). The LNA with its common-mode loop
and the canceller path (divider at step 0, follower, polyphase, the VM as one unit of each axis
with m = 63 from the VM's schematic, the bias blocks) each drive an `out` held at the whole core's
operating point through its own 0 V sense source, so one `.ac` and one transient read both blocks'
currents apart. The transient runs the RX port at -20 dBm and the tap pins at 1.5 V peak for 8
periods of 160 steps at 860 and 960 MHz; the ratio to `.ac` gives an odd-order term per square volt
of the RX EMF (`lna_comp`) and of the tap pins at step 0 (`path_comp`). The model scales the path's
term by the step's ratio squared and divides the pick's target by it. A `.noise` of the same deck
gives the LNA's noise factor with `out` held (`lna_nf`), which the model gives as `nf_db`.

The block deck first read the path's gain 36% high and its term twice the whole core's: the drawn
array's gate wiring (about 400 fF on each gate net, 155 fF of it to the other side) loads the
polyphase. With those capacitors taken from the extracted netlist into the deck, it reads 2.05 mS at
150.2 deg against 2.145 mS at 152.9 deg for the whole core, and the term -1.17% at 915 MHz against
`path_gain`'s -1.23% (tt). The LNA's current moves +0.27% at -20 dBm with `out` held; its leak at
code 0 loses 3.9% in the cancel transient, where `out` swings, which the model leaves out.

At 960 MHz and tt the model then picks -23, 55, and the transient leaves 0.5 mV (51.6 dB,
`signoff sim` on the work tree over `9e00c4e`). At 915 MHz ss_hot and 860 MHz ff_cold the transient
gives 34.0 and 31.8 dB, about 2% of the carrier, while `.ac` gives 39.5 dB at both: at 40 to 50
steps a period Gear's error in the capacitors' currents is about 0.8%, which sets the transient's
floor near 40 dB.

A residue of 0.5 mV drifts by about 0.1 mV over four periods at 16 periods, while the RX port's DC
block recharges, which is 45% of itself and never met the 3% that the transient had to settle to.
The cancel benches now accept a move of 0.1% of the reference's carrier as settled too, and take the
larger residue of the last two windows. That reading is pessimistic only while the residue still
falls: at 960 MHz and tt it rose from 0.46 to 0.53 mV over periods 16 to 32, so a deep null carries
an uncertainty of up to 0.1% of the carrier (about 49 to 56 dB for the 51.6 dB there). The rows'
25 dB lies far below it.

The two decks add about 14 s of CPU to each characterisation.
