# lna: the VM DC feed moves the gain by 1.0 dB (limit 0.2 dB)

Seen: `benches/blocks/lna_tt.sp` at tt, schematic as written. The least gain over 860-960 MHz is
14.06 dB with the feed off and no sink, and 13.06 dB with the feed on and an ideal 13 mA sink. The
largest step is 1.00 dB against the 0.2 dB of design-review R7. S11 is -16.5 dB off and -15.9 dB on.
The feed's channel noise is 37.4 pA/sqrt(Hz) as a Norton current at `out`, against the LNA's own
55.9 pA/sqrt(Hz) (source included): 45% of N_lna, where the architecture budgets 5%.

Cause: 13 mA has to come through about 0.3-0.5 V of headroom (vdd 1.08 V with `out` at 0.8 V up to
vdd 1.2 V with `out` at 0.65 V). A PMOS source at that Vds has gds ~ 0.1 Id/V even at L = 1 um
(MF: gds 1.23 mS, gm 60 mS). The LNA's output node is only ~10 mS, so the gds shows directly in the
gain. A longer L lowers gds but adds drain capacitance in proportion (W/L is fixed by the headroom).
Half-circuit sweeps at tt, with the feed set to 13 mA:

| feed L | W | gds | drain C | gain step |
|---|---|---|---|---|
| 0.25 um | 0.9 mm | 2.8 mS | ~0.5 pF | 3.7 dB |
| 0.5 um | 1.2 mm | 1.8 mS | ~0.75 pF | 2.6 dB |
| 1 um | 1.9 mm | 1.25 mS | ~1.2 pF | 1.6 dB (1.0 dB in the final match) |

A cascode does not fit in the headroom. The noise has a floor too: a current source with V of
headroom carries at least about 4kT I/V, which is 46 mS equivalent at 13 mA and 0.28 V.

Fix: none inside `lna` that keeps the specification. The cell holds MF at L = 1 um as the least bad
point, and the step is reported as not met. Options for the level above: keep the feed and the VM
tails on in both `sic_en` states (parked at zero magnitude), so that the LNA sees the same gds
either way; or lower the VM's DC. This needs an architecture decision.

Related: any difference between the feed current and the VM's DC flows into the LNA's NMOS. At
ss_cold, with the tt reference current, the feed gives 12.45 mA against a 13 mA sink, and the NMOS
current falls from 3.32 to 2.80 mA. `bias` must make the two track each other, for example with a
loop that holds `out`'s common mode, or it must derive both from one reference.
