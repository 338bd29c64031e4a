# vm: DC into out moved 5% with code

Seen: with vbnf/vbnh from diode-connected unit tail devices (110 uA and 55 uA), DC into each out
was 13.36 mA at code 0 and 12.72 mA at full code (vm_tt, tt).

Cause: the array tails sit at Vds 0.26 V (full) and 0.31 V (half), while a diode reference sits
at its Vgs (0.41 V and 0.36 V); the tails' output conductance turns that into a different error
for full and for half current.

Fix: a reference that replicates one unit half: a pair device (6u/0.13u, gate at vcm) over a tail
device (16u/0.5u) whose gate is taken from the pair device's drain, fed 103 uA (vbnf) and
51.5 uA (vbnh). Its tail then sits at the array tails' Vds. DC now moves 13.32 -> 13.14 mA
(1.3%); the remainder is the replica pair running near triode. `bias` is asked to build this.
