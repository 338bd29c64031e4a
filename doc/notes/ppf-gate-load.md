# ppf: the VM gate capacitance caps the gate signal

Seen: with the planned -10 dB shunt step-down, the gates reached 0.085 V peak per side for a 0.6 V
EMF per b side (50 ohm), and full code gave 2.0 mA per side, not 3.25 mA (vm_tt, tt).

Cause: each VM gate node carries about 0.8 pF of gates (126 pair devices: straight and crossed,
63 units). That load alone is more than the whole shunt a -10 dB step-down needs, and the
polyphase (R = 604 ohm) against it attenuates too. With R >= 600 ohm the gate signal cannot
exceed about 0.25 of b however large the coupling cap.

Fix (partial): no separate shunt cap; a 1.5 pF coupling cap against the gates. Gates now reach
0.115 V peak per side, full code 2.82 mA per side at 915 MHz (-1.2 dB short of 3.25 mA). The
rest needs either about 0.7 V peak at b, a lower polyphase R with a stronger buffer, or fewer
gate farads per mA in vm. Quadrature holds: equal capacitive loads on I and Q leave the same
denominator in both branches (-0.03 deg at 915 MHz).

## The drawn VM's gate wiring

Seen: with the VM drawn and extracted, `vm_range` at tt gave a coverage of -4.85 dB (full scale
1.10 mA per axis against 2.26 mA on the schematic) with the first layout, which carried about 1.0 pF
of wiring on each gate net, and -1.34 dB with the second, at 0.39-0.41 pF (`signoff sim ... vm_range
--corner tt`, extracted view, copies of the work tree over `f0b2d22`).

Cause: the wiring adds to the gates' own 0.8 pF, so the coupling cap steps the gate further down and
the polyphase nodes carry more load. The layout could not bring it much lower: the gate tracks
visit 63 units over the array.

Fix: the polyphase at 402 ohm and 435 fF (same RC) and a 3 pF coupling cap, which by the network's
equations gives 0.128 V per gate side for 0.55 V at b against 0.125 V before the layout. Coverage at
tt is then 1.05 dB (same run, second layout). Half the R (302 ohm, 580 fF) gave 1.43 dB but left the
class-AB follower at 0.13 of its DC at its trough (`ratings.hvbuf_imin_ratio`, tt; 0.11 at
ss_cold) with the sink at 17 units. At 402 ohm a sink of 22 units kept 0.37 (tt) and 0.32 (ss_cold),
with `power` at tt at 48.6 mW; the sink went to 24 units, and the clean-clone run at `b69e1df` gives
0.38 / 0.33 / 0.29 / 0.43 at tt / ss_cold / ss_hot / ff_cold and 49.8 mW at tt. ss_hot stays under
the plan's 0.30 (pending row `hvbuf-trough`).

Later, `ratings` at ss_hot (`signoff sim`, extracted vm, copy of the work tree over `1de2c1f` with the
new dummy ring) gave 0.306 with the sink at 26 units and 0.319 at 28, and `power` at tt 52.1 mW at
28. The sink is at 28 units, and the row `hvbuf-trough` left `signoff/pending`.
