# hvbuf: 1.5 mA per side could not reach a 60 ohm output impedance

**Seen.** Operating points of an sg13_hv_nmos follower at tt, 1.5 mA, source at ~1.3 V, L 0.45 um:
W 240/320/480/640 um gave gm 13-19 mS, gmb 2-2.7 mS, and with the divider's ~0.8-1.2 pF source
capacitance an output impedance of 62-82 ohm (limit 60 ohm, plan's Budgets, R_ppf/10).

**Cause.** The hv device reaches only gm/Id ~ 8-13 here, the body (at vss) takes gmb out of the
output conductance's gain, and Cgs against the capacitive source at the gate leaves an effective
gm (1 - Cgs/(Cgs + Cx)); widening adds Cgs and overlap capacitance and loads node x (see the cdiv note
on the follower's input).

**Fix.** 2.1 mA per side (2 x 2.1 mA x 3.3 V = 13.9 mW, with bias_hv 14.2 mW from vddh, inside the
15 mW budget) and 320 um: 51.6 ohm at 915 MHz (tap_tt bench, tt, 27 C, vddh 3.3 V, schematic as
written; no commit yet). A quick look at ss 85 C gave 58.8 ohm: small margin.

**Later.** Replaced by the class-AB buffer: a 520 um follower at about 1.5 mA (notes
`hvbuf-class-a-cutoff`, `hvbuf-divider-range`).
