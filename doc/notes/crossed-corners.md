# Crossed corners: the VM pair fell into triode with fast MOS and slow passives

**Seen.** `python3 benches/blocks/core_corner.py` (the whole core on schematic netlists, one
operating point and three .ac runs per corner) at four crossings outside the lock: slow and cold at
high supply (ss_cold_high: ss, -40 C, 1.32 V, 3.6 V, slow R and C), fast and hot at low supply
(ff_hot_low: ff, 85 C, 1.08 V, 3.0 V, fast R and C), and passives against transistors (ss_fastpass:
ss, 85 C, 1.08 V, 3.0 V, fast R and C; ff_slowpass: ff, -40 C, 1.32 V, 3.6 V, slow R and C). With
vcm set by an rppd under the pair replica, ff_slowpass gave 10.0 dB of gain at full code (18.7 dB
disabled) and the VM's pair margin was -11 mV; ff_hot_low left the pair 40 mV.

After that fix and the raise of the VM's unit tail from 80 to 92 uA, the bench was run again at the
four locked corners and the four crossings, on the design with the 32u vcm diode, and once more after
the changes to `vmbias` below (tables). Every operating point converged. Before the change,
ff_slowpass left the pair short at code 0 and ff_hot_low the tail short at full code, while every
other corner kept 50 mV on both devices at both codes.

**Cause.** `out`'s common mode follows the LNA NMOS's Vgs at a current that the G_m loop lowers when
the resistors are slow, 0.54 V at ff_slowpass, while the rppd under the vcm replica drops more with
slow resistors. The two moved apart and the pair devices left saturation; their conductance then
loaded `out`.

What remains has three parts. At ff_slowpass the split was wrong, not the headroom. vcm follows
the MOS corner alone (0.922 V at both ff_cold and ff_slowpass before the change), while `out` falls
23 mV from ff_cold to ff_slowpass with the slow resistors. At ff_hot_low the room itself is short.
`out` sits at 0.534 V, and the two margins at full code add up to about 100 mV whatever vcm is. At
code 0 every pair device carries the holding current, about half the full one. Its Vgs falls more
than its Vdsat, and vcm is set for the full current, so the pair hands 17 to 27 mV of margin to the
tail at every corner. ff_hot_low would need 50 mV on the tail at full code and on the pair at code 0
together, and no single vcm gives both. Its best split is 37 mV on each, with vcm about 42 mV higher
there, which would take the pair at code 0 under 50 mV at tt, ff_cold and ff_slowpass.

**Fix.** The vcm replica stands on a diode instead of the rppd, so vcm follows the MOS corner as
`out` does. The diode went from 20u to 32u and now to 48u (0.5u long), each step moving 15 to 20 mV
of the stack from the tail to the pair. At 48u every corner but ff_hot_low keeps 50 mV on both
devices at both codes. The window is a few mV wide on each side, bounded by the pair at code 0 at
ff_slowpass and by the tails at full code at ss_hot and ss_fastpass. ff_hot_low now leaves its tail
at the edge of saturation at full code; it needs more room rather than a new split, either a lower tail Vdsat (a wider
tail, which adds capacitance on the source nodes and tail noise) or a higher `out` common mode at hot,
low-supply corners. Neither is in `vmbias`.

Same bench, schematic netlists made by `make netlists` in a copy of the main tree at commit `1de2c1f`
with no other changes, and `core_corner.sp` given an operating point at code 0 in that copy. Before
is that copy as committed (vcm diode 32u, the PMOS mirror with series switches); now is the same copy
with the present `vmbias`. The VM's tail per axis is at code 0, as `vm_range` reads it.

| corner | pair / tail margin, full code, before (mV) | now (mV) | pair / tail margin, code 0, before (mV) | now (mV) | tail per axis, before (mA) | now (mA) |
|---|---|---|---|---|---|---|
| tt | 91 / 122 | 110 / 102 | 69 / 202 | 87 / 184 | 12.02 | 12.04 |
| ss_cold | 170 / 163 | 177 / 152 | 153 / 235 | 159 / 227 | 11.21 | 11.48 |
| ss_hot | 135 / 74 | 151 / 55 | 111 / 160 | 125 / 145 | 11.35 | 11.55 |
| ff_cold | 77 / 148 | 94 / 130 | 58 / 223 | 76 / 207 | 12.83 | 12.76 |
| ss_cold_high | 90 / 232 | 105 / 217 | 73 / 307 | 88 / 293 | 11.98 | 12.02 |
| ff_hot_low | 83 / 19 | 106 / -5 | 57 / 108 | 79 / 86 | 12.08 | 12.09 |
| ss_fastpass | 157 / 76 | 172 / 56 | 132 / 161 | 146 / 146 | 11.36 | 11.56 |
| ff_slowpass | 54 / 146 | 72 / 129 | 36 / 221 | 53 / 205 | 12.81 | 12.75 |

The rest of the present design's figures from the same runs.

| corner | gain disabled / full code (dB) | Norton current (mA) | tail per axis, full code (mA) |
|---|---|---|---|
| tt | 16.49 / 14.11 | 1.675 | 11.90 |
| ss_cold | 16.41 / 14.80 | 1.568 | 11.40 |
| ss_hot | 16.24 / 14.13 | 1.545 | 11.44 |
| ff_cold | 16.54 / 14.09 | 1.768 | 12.59 |
| ss_cold_high | 16.44 / 14.50 | 1.559 | 11.89 |
| ff_hot_low | 16.28 / 13.51 | 1.748 | 11.96 |
| ss_fastpass | 16.26 / 14.00 | 1.726 | 11.45 |
| ff_slowpass | 16.14 / 13.63 | 1.500 | 12.58 |

At the four locked corners `vm_margins` (`signoff sim`, extracted vm, the same copy with the present
`vmbias`) gave the same margins within 0.1 mV, and `vm_range` the same tail within 0.1%.

The loops at tt and the four crossings were not rerun. These figures are from the tree at commit
`f0b2d22`, with the 20u vcm diode. The LNA's feedback loop comes from `benches/blocks/lna_corners.py` and the common-mode loop from `benches/blocks/cmfeed_corners.py`,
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
