# hvbuf: the follower width that holds 60 ohm narrows the divider's range

**Seen.** At the class-AB current (1.53 mA per side at ss_hot, 1.59 mA at tt, within 12 mW with the
references) the 320 um follower gave 66.9 ohm at ss_hot (limit 60 ohm). 520 um gives 58.6 ohm, but
the divider's range at x fell from 21.54 to 20.61 dB at tt (cdiv check: at least 21 dB), from 21.23
to 20.28 dB at ff_cold and from 21.89 to 21.00 dB at ss_cold; x at step 0 fell by 1.0 dB. Figures
from `tap_corners` and a scratch .ac step sweep with the same circuit (schematic, work tree on
commit 7a1c030).

**Cause.** The output impedance needs gm, and at a fixed current gm grows only with width, while
the follower's input capacitance (gate to bulk and the unbootstrapped part of Cgs, ~0.15 pF at
520 um) adds to the divider's fixed shunt at x. The class-AB coupling cap adds less (96 to 150 fF
changed the range by 0.1 dB).

**Fix.** Open. hvbuf keeps 520 um and meets its own figures. In a scratch copy of `cdiv` with its
binary caps 6% and 8% larger (parasitics not scaled) the range at tt came back to 21.07 and
21.22 dB with a largest step of 2.23 and 2.26 dB, but ff_cold stayed at 20.75 and 20.90 dB; the
divider needs about 10% larger units or a larger Cs, which is the divider's trade against the tap
load. More buffer current would also do it, against the 12 mW budget.
