# cdiv: the follower's input and the switches' parasitics filled the divider at step 0

**Seen.** First cut (Cs 600 fF, unit Cu 421 fF, follower 480 um): node x at step 0 reached only
0.60 V peak (x/tap 0.40, planned 0.5), and the steps ran 2.02 dB first with a 19.4 dB range
(tap_tt bench, tt, 27 C, vddh 3.3 V, schematic as written; no commit yet).

**Cause.** Everything on node x at step 0 adds to the divider's shunt: the follower's input was
345 fF (sg13_hv overlap capacitance is ~0.3 fF/um on each side; the drain side sits on the AC-grounded
vddh, the source side is only partly bootstrapped at a loaded gain of 0.78), and each off branch adds
its switch's Cgd + Cdb (~0.35 fF/um at 2.2 V drain), its Metal5 plate and its bias resistor, ~5% of
its cap. With 31 Cu in the shunt, those parasitics alone nearly equal Cs, so x/tap = 0.5 and the
needed unit ratio a = Cu/Ctot(step 0) ~ 0.33 could not both be met.

**Fix.** Cs 900 fF; follower narrowed to 320 um at 2.1 mA (input 240 fF, output impedance still
52 ohm); unit switch 46 um (2.3% of its cap, wRC ~0.13 rad); x/tap accepted at ~0.47 (x 0.71 V peak,
within the plan's <= 0.75 V); Cu 705 fF. Result at tt: range 21.54 dB, largest step 2.33 dB.
