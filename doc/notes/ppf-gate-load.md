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
