# VM tail current falls at the slow corners

**Seen.** `vm_range` (`.ci/run` on a clean clone, commit cddfdbf): tail per axis, 63 times the LSB
unit's four sinks at code 0, is 12.2 mA at tt, 10.6 mA at ss_cold and 9.7 mA at ss_hot, against
13 mA designed (206 uA per unit). The twofold ratio misses at the slow corners with it (0.91, 0.99).

**Cause.** Not isolated. The array sinks carry less than their replica in `bias` (103 uA and 51.5 uA
per sink): candidates are the replica's tail Vds against the array's at the slow corner, and the
headroom of the PMOS mirror that feeds the NMOS references at vdd 1.08 V.

**Fix.** Open, with the row vm_twofold in `signoff/pending`; for the corners issue: print the
replica's and the array's sink currents and Vds side by side at each corner.

**Later.** The cause was the reference chain: four mirror stages from ibias at vdd 1.08 V, each
losing a few percent to Vds differences (the unit's half tail came out 20% low at ss_cold). One
cascoded mirror stage from ibias into `vmbias` (note `vm-tail-mirror-chain`) brought the tail to
-7.2% (ss_cold) and +6.9% (ff_cold) of tt; `vm_twofold` is met at every corner (`.ci/run` on a clean
clone at commit `0827df4`). The 5% target is still open in `signoff/pending`.

**Later, in vmbias.** With the cascoded mirror in `bias` the tail at code 0 still came out -6.8%
(ss_cold), -5.6% (ss_hot) and +6.8% (ff_cold) of its 12.02 mA at tt (`core_corner.py` with a
code-0 operating point added, schematic netlists, a copy of commit `1de2c1f`). An operating point at
code 0 on the same netlists split it by stage. The `ivm` mirror in `bias` moved -3.2%, -3.2% and
+5.1%: its cascode MIS sits in triode, so MIN's drain follows the `ivm` node, which the PMOS diode
in `vmbias` holds at vdd minus its Vsg (0.39 V at ss_cold, 0.71 V at ff_cold, against 0.36 V and
0.42 V on MN0). The PMOS mirror in `vmbias` moved -2.7%, -1.9% and +1.3%, because its enable
switches in series with the outputs took up to 0.29 V of their Vsd at ss_cold. The step from the
replica tail to the array moved -1.0%, -0.6% and +0.3%.

`vmbias` now has no series switches. MDP pulls the PMOS mirror's gate to vdd when the canceller is
disabled, the PMOS mirror runs at L = 2u with its W/L kept, and MPF and MPH are resized so that the
tail stays at its tt value. The tail per axis from `vm_range` (`signoff sim`, extracted vm, a copy
of commit `1de2c1f` with the new `vmbias`) is in the table. The 5% target is met at the slow corners
and still missed at ff_cold, where the `ivm` stage alone gives +5%. A cascode on `ivm` with its gate
at vcm held the tail within -2.1% and +1.9%, but the operating point no longer converged (note
`vmbias-ivm-cascode-op`), so it was not kept.

| corner | tail per axis (mA) | of tt | twofold ratio |
|---|---|---|---|
| tt | 12.04 | | 1.298 |
| ss_cold | 11.48 | -4.6% | 1.120 |
| ss_hot | 11.55 | -4.1% | 1.246 |
| ff_cold | 12.76 | +6.0% | 1.158 |

The supply current at full code at tt rose by 0.26 mA (`core_corner.py`, schematic), since the
full-code tail, which sat 2.1% under the code-0 one, now sits 1.2% under it.
