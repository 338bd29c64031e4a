# vm: the gate load changes with code (R11 not met)

Seen: from code 0 to full code the I gate voltage moved -2.1% and +0.26 deg at 915 MHz
(vm_tt, tt); single slices add up to 63 x 1.02 units for the same reason. The plan asks for
< 0.3% and < 0.2 deg or a model term.

Cause: at code 0 every pair runs at half current (saturated, Cgs present); at full code the
sign's pair runs at full current and the other pair is parked with its tail at vss, so its
gate sees only overlap and a depleted channel. About 0.05 pF of the ~0.8 pF per gate node
leaves, and the gate node has only ~2.3 pF in all.

Fix: not made here. Options: a model term fitted from single bits (the plan's fallback), or a
dummy pair per unit (drains to vdd, tail on only while its pair is parked) that keeps the
parked gate charge, at extra current and gate area.
