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
