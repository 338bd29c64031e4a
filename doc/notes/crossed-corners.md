# Crossed corners: the VM pair fell into triode with fast MOS and slow passives

**Seen.** `python3 benches/blocks/core_corner.py` (the whole core on schematic netlists, one
operating point and three .ac runs per corner) at four crossings outside the lock: slow and cold at
high supply (ss_cold_high: ss, -40 C, 1.32 V, 3.6 V, slow R and C), fast and hot at low supply
(ff_hot_low: ff, 85 C, 1.08 V, 3.0 V, fast R and C), and passives against transistors (ss_fastpass:
ss, 85 C, 1.08 V, 3.0 V, fast R and C; ff_slowpass: ff, -40 C, 1.32 V, 3.6 V, slow R and C). With
vcm set by an rppd under the pair replica, ff_slowpass gave 10.0 dB of gain at full code (18.7 dB
disabled) and the VM's pair margin was -11 mV; ff_hot_low left the pair 40 mV.

After the fix below and the raise of the VM's unit tail from 80 to 92 uA, the same bench was run
again on the present design (table). Every operating point converged and every block still works
at every crossing, but two crossings keep less than 50 mV. ff_slowpass leaves the pair short at
full code and at code 0, and ff_hot_low leaves the tail short at full code and the pair short at
code 0. ss_cold_high and ss_fastpass keep 50 mV on both devices at both codes. At code 0 the pair
is also short at tt and ff_cold. With the 80 uA tail the bench had given the pair 48 mV at
ff_slowpass and 82 mV at tt, both at full code.

**Cause.** `out`'s common mode follows the LNA NMOS's Vgs at a current that the G_m loop lowers when
the resistors are slow, 0.54 V at ff_slowpass, while the rppd under the vcm replica drops more with
slow resistors. The two moved apart and the pair devices left saturation; their conductance then
loaded `out`.

What remains has four parts. At ff_slowpass the split is wrong, not the headroom. vcm now follows
the MOS corner alone (0.946 V at both ff_cold and ff_slowpass), while `out` still falls 23 mV from
ff_cold to ff_slowpass with the slow resistors, and the tail keeps most of the stack's room. At
ff_hot_low the room itself is short. `out` sits at 0.534 V and the two Vdsat (0.20 V for the pair,
0.23 V for the tail at 85 C) leave 102 mV for both margins at full code, so no vcm gives each
device 50 mV. At code 0 every pair device carries the holding current, about half the full one
(48 uA against 93 uA at tt). Its Vgs falls by 41 to 47 mV but its Vdsat only by 21 to 26 mV, and
vcm is set for the full current, so the pair hands 17 to 25 mV of margin to the tail at every
corner. Last, the vcm replica runs at the unit's full current, so the 15% tail raise lifted vcm
and took 12 to 15 mV from the pair, except at the three ss corners at 1.08 V (3 mV or less), where
vcm already sits within 0.13 V of vdd.

**Fix.** The vcm replica stands on a diode (20u/0.5u) instead of the rppd, so vcm follows the MOS
corner as `out` does. The remaining shortfalls are open; no circuit was changed for this note.
Lowering vcm by about 35 mV (a wider diode under the replica, or the replica at a lower current
density) would move that much margin from the tail to the pair. By the table, to first order and not
simulated, every corner would then keep 50 mV on both devices at both codes except ff_hot_low, whose
full-code tail would drop to about 11 mV. The window is narrow, since 35 mV leaves ff_slowpass's
pair at code 0 with 50 mV and ss_hot's tail at full code with 54 mV. ff_hot_low needs more room
instead of a new split, either a lower tail Vdsat (a wider tail, which adds capacitance on the
source nodes and tail noise) or a higher `out` common mode at hot, low-supply corners.

Same bench on the present design: schematic netlists made by `make netlists` in a copy of the main
tree at commit `f0b2d22` with no uncommitted changes, VM unit tail 92 uA. The code-0 columns come
from an operating point and an .ac run at code 0 added to a copy of the deck. At tt and ff_cold
they agree with `startup.vm_pair_margin_code0_mv` within 0.1 mV.

| corner | gain disabled / full code / code 0 (dB) | pair / tail margin, full code (mV) | pair / tail margin, code 0 (mV) | Norton current (mA) | VM tail per axis, full code (mA) |
|---|---|---|---|---|---|
| tt | 18.45 / 14.24 / 13.16 | 69 / 143 | 47 / 223 | 1.675 | 11.78 |
| ss_cold | 18.75 / 15.78 / 14.67 | 165 / 169 | 147 / 240 | 1.568 | 10.93 |
| ss_hot | 18.48 / 14.83 / 13.46 | 121 / 89 | 96 / 174 | 1.545 | 10.96 |
| ff_cold | 18.19 / 13.95 / 13.13 | 56 / 168 | 38 / 243 | 1.768 | 12.59 |
| ss_cold_high | 18.98 / 15.00 / 14.02 | 73 / 249 | 56 / 323 | 1.559 | 11.77 |
| ff_hot_low | 17.78 / 13.33 / 12.37 | 56 / 46 | 31 / 133 | 1.748 | 11.81 |
| ss_fastpass | 17.73 / 14.48 / 13.19 | 142 / 91 | 117 / 176 | 1.726 | 10.97 |
| ff_slowpass | 18.71 / 13.07 / 12.67 | 33 / 166 | 15 / 241 | 1.500 | 12.58 |

The loops at tt and the four crossings, from the same tree. The LNA's feedback loop comes from
`benches/blocks/lna_corners.py` and the common-mode loop from `benches/blocks/cmfeed_corners.py`,
whose VM is a stand-in (a 13 mA sink per side with 1.45 pF, and 400 ohm when enabled). The
`lna_stb` columns were run through `signoff sim` in a further copy whose configuration had the four
crossings added as corners.

| corner | LNA loop, least phase margin (deg) | common-mode loop, stand-in on / off (deg) | common-mode loop, `lna_stb`, enabled / disabled (deg) |
|---|---|---|---|
| tt | 105.2 | 73.8 / 89.8 | 68.6 / 90.6 |
| ss_cold_high | 100.5 | 46.2 / 90.8 | 64.7 / 93.7 |
| ff_hot_low | 109.1 | 102.4 / 107.3 | 72.5 / 91.8 |
| ss_fastpass | 108.8 | 112.4 / 90.5 | 88.6 / 90.2 |
| ff_slowpass | 101.2 | 35.1 / 89.6 | 58.6 / 90.4 |

The whole core keeps the 45 deg of the stability row at every crossing. The stand-in bench is
off `lna_stb` by up to 30 deg either way, though it agreed within 1 deg at ff_cold (57.3 against
57.9 deg), so it no longer stands for the VM's load across corners. We have not found why.
`lna_corners` also puts the LNA's Norton current 11.1% under tt at ff_slowpass and 9.2% under at
ss_cold_high, against its 12% limit.

The tap chain at tt and the four crossings (`benches/blocks/tap_corners.sp` with its corner list
changed to them, run once): the class-AB follower's least current 0.46-0.69 of its DC, large-signal
gain within 0.35% of .ac, output impedance at most 55.1 ohm, hv devices at most 3.08 V off the
rails. The figures are those of the run before the tail raise, since the tap chain does not see the
VM tail. The bench's own vddh power check failed at tt, 12.84 mW against its 12 mW. Its stand-in for
bias's vbh branch is 100 uA into one sink unit, which gives the follower 1.80 mA, while the core
with the real bias gives 1.63 mA and draws 11.6 mW from vddh at tt (`core_corner`). The stand-in,
not the circuit, is over the budget.

Not run at the crossings: the canceller's noise penalty and the cancellation transients.
