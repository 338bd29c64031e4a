# Crossed corners: the VM pair fell into triode with fast MOS and slow passives

**Seen.** `python3 benches/blocks/core_corner.py` (the whole core on schematic netlists, one
operating point and three .ac runs per corner) at four crossings outside the lock: slow and cold at
high supply (ss_cold_high: ss, -40 C, 1.32 V, 3.6 V, slow R and C), fast and hot at low supply
(ff_hot_low: ff, 85 C, 1.08 V, 3.0 V, fast R and C), and passives against transistors (ss_fastpass:
ss, 85 C, 1.08 V, 3.0 V, fast R and C; ff_slowpass: ff, -40 C, 1.32 V, 3.6 V, slow R and C). With
vcm set by an rppd under the pair replica, ff_slowpass gave 10.0 dB of gain at full code (18.7 dB
disabled) and the VM's pair margin was -11 mV; ff_hot_low left the pair 40 mV.

**Cause.** `out`'s common mode follows the LNA NMOS's Vgs at a current that the G_m loop lowers when
the resistors are slow, 0.54 V at ff_slowpass, while the rppd under the vcm replica drops more with
slow resistors. The two moved apart and the pair devices left saturation; their conductance then
loaded `out`.

**Fix.** The vcm replica stands on a diode (20u/0.5u) instead of the rppd, so vcm follows the MOS
corner as `out` does. Same bench after the fix (schematic netlists of the work tree before commit `59d6c93`,
with the VM's unit tail at 80 uA; the tail was raised to 92 uA afterwards and the crossings were not
run again):

| corner | gain disabled / full code (dB) | pair / tail margin, full code (mV) | Norton current (mA) | VM tail per axis (mA) |
|---|---|---|---|---|
| tt | 18.45 / 14.63 | 82 / 146 | 1.675 | 10.10 |
| ss_cold | 18.75 / 15.87 | 164 / 183 | 1.568 | 9.36 |
| ss_hot | 18.48 / 14.96 | 124 / 101 | 1.545 | 9.54 |
| ff_cold | 18.19 / 14.50 | 71 / 169 | 1.768 | 10.75 |
| ss_cold_high | 18.98 / 15.38 | 85 / 253 | 1.559 | 10.00 |
| ff_hot_low | 17.78 / 13.81 | 70 / 48 | 1.748 | 10.21 |
| ss_fastpass | 17.73 / 14.60 | 145 / 103 | 1.726 | 9.55 |
| ff_slowpass | 18.71 / 14.02 | 48 / 167 | 1.501 | 10.74 |

The tap chain at the four crossings (`benches/blocks/tap_corners.sp` with its corner list changed to
them, run once): the class-AB follower's least current 0.46-0.69 of its DC, large-signal gain within
0.35% of .ac, hv devices at most 3.08 V off the rails. Margins of 48 mV at ff_hot_low (tail) and
ff_slowpass (pair) stay under the plan's 50 mV; they are listed in `signoff/pending`. Not run at the
crossings: the loops' stability, noise and the cancellation transients.
