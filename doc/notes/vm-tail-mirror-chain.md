# Reference currents fell through mirror chains at vdd 1.08 V

**Seen.** One `op` of the whole core at ss_cold (schematic, work tree before commit `59d6c93`): with
ibias at 100 uA, ivm's mirror gave 62 uA where 70 uA was meant and the VM unit's half tail 35.8 uA
against 41 uA; the vcm source sat at 0.18 V of Vds, near triode. At tt the hv sink reference's lv
mirror (MNH0) carried 69 uA instead of 100 uA, its drain 0.13 V above its source, so the class-AB
sink ran at 1.17 mA instead of about 1.5 mA.

**Cause.** ivm passed four mirror stages (NMOS, PMOS, NMOS, PMOS), each with its output at another
Vds than its diode. MNH0 sits under a 2u hv cascode whose gate is at vdd, and the hv device's Vgs
left it almost no drain voltage.

**Fix.** ivm is one NMOS mirror (MIN) pulling straight from the PMOS diode in `vmbias`, with MIN and
the input diode MN0 both under equal cascodes (MIS, MIS0); the PMOS mirrors in `vmbias` are three
times wider so that MPC stays saturated under vcm. The hv cascode MHC is 16u wide and the sink has 17
units of the reference. Same `op` after the fix, with MIN then sized for 80 uA: 75-82 uA over the four corners, MNH0 86 uA at
tt and 77 uA at ss_cold.
