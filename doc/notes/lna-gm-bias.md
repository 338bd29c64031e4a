# lna + bias: G_m held by a constant-gm loop on LNA replicas; the feed is gone

Seen: `python3 benches/blocks/lna_corners.py` (deck `benches/blocks/lna_corners.sp`, `lna` and
`bias` as schematic netlists together, loads: next stage + the canceller branch stand-in), all four
block corners. Per corner (tt / ss_cold / ss_hot / ff_cold):

| figure | tt | ss_cold | ss_hot | ff_cold | target |
|---|---|---|---|---|---|
| i_N per side, -20 dBm, max over band (mA) | 1.619 | 1.473 | 1.492 | 1.710 | +-12 % of tt |
| i_N against tt | 0 | -9.0 % | -7.9 % | +5.6 % | |
| gain, least 860-960 MHz (dB) | 17.83 | 17.95 | 17.79 | 17.63 | >= 13 |
| S11, worst in band (dB) | -15.0 | -15.2 | -15.8 | -12.7 | <= -10 |
| NF 860/915/960 (dB) | 2.99/2.97/2.97 | 3.06/3.04/3.06 | 3.05/3.03/3.04 | 3.01/2.98/2.98 | <= 4.0 |
| vdd current, lna + bias incl. ivm (mA) | 4.10 | 3.03 | 4.09 | 3.94 | |
| power vdd / vdd+vddh (mW) | 4.92 / 5.66 | 3.27 / 3.75 | 4.42 / 4.83 | 5.20 / 6.21 | <= 10 at tt |
| ivm into a 4u/0.5u diode (uA) | 199.5 | 128.4 | 176.6 | 213.6 | 200 at tt |
| ivm at pin 0.5 / 0.9 V (uA) | 203.7 / 190.8 | 131.7 / 117.3 | 182.4 / 165.8 | 216.4 / 203.7 | |
| ivm, sic_en low (uA) | 0.0006 | 0.00001 | 0.003 | 0.0003 | < 1 |
| phase margin, least (deg), unity crossings | 105.2, 1 | 101.7, 1 | 103.6, 1 | 106.9, 1 | >= 45 |
| start-up error at 3 us: vbp / ivm / out (mV) | 0.9/1.2/0.9 | 1.0/1.2/1.1 | 2.1/2.7/2.0 | 0.9/1.1/1.0 | <= 20 |
| largest lv terminal difference at the op (V) | 1.20 | 1.08 | 1.08 | 1.32 | <= 1.5 |
| operating point converged | 1 | 1 | 1 | 1 | |

The loop. Branch 1 is the LNA half at 1/40 (MRP, one 7u/0.35u finger, gate vbp, over MRN, 1.8u/0.13u
diode, as the LNA NMOS is a diode at DC through Rf). Branch 2 is M2P (6 fingers) with RS (rppd
0.5u x 5.6u) in its source, over M2N (= MRN). A five-transistor OTA (tail 20 uA from ibias) drives
vbp until vg2 = vgn: equal currents with both PMOS at the same Vsd, so Vsg1 = Vsg2 + I RS and gm(MRP)
RS ~ 0.84-0.86: the LNA PMOS gm is 40 x that / RS. The LNA copies the replica exactly (it is the
same half at 40x): gm ratio LNA/replica 40.1-40.4 over the corners.

Why this loop and not the simpler ones (i_N against tt, ss_hot / ss_cold / ff_cold, measured):
- fixed current from ibias (the first cut): -24 % / ... / +30 % (mobility).
- classic beta multiplier on the NMOS (PMOS diode on vbp, M2 drain on vbp): -23 / -19 / +26 %.
  M2 (L = 0.13u) sits at Vds = vbp, which moves with vdd (0.43 V at 1.08 V, 0.70 V at 1.32 V):
  DIBL puts gm RS at 0.78-0.98.
- the same with the OTA (both NMOS diode-connected, currents compared at equal Vds): -15 / -6 / +15 %.
  gm_p/gm_n falls at ss_hot (0.73 against 0.75 at tt, 0.80 at ff_cold), so holding gm_n leaves G_m low
  at ss_hot and high at ff_cold.
- holding gm_p instead (this design): the NMOS share moves the other way and partly cancels.
What is left is the rppd itself (+-10 % sheet in wcs/bcs, which lands on G_m through 1/RS) and the
~3 % drop of gm RS at 85 C. K = 2, 3, 4, 6, 8 were tried; 6 was flattest. With the old Rf, 2.9 mA per
side made ss_hot -17.6 % (the 1.08 V stack runs out of headroom). Lower current is flatter.

The LNA changes the numbers forced: with the feed gone and the canceller's 4 pF branch on out, Rf
490 ohm gave NF 3.9-4.3 dB at 2.1 mA. Rf carried ~20 % of the output noise. Rf goes to 2u x 5.5u
(~0.75 kohm) and CS from 1.8 to ~1.06 pF (26.5u square) to re-centre the match. NF is then ~3.0 dB,
gain ~17.8 dB and S11 <= -12.7 dB at 1.85 mA per side. The Norton current rises with Rf
(1.62 mA at tt, 1.71 mA at ff_cold): the canceller must sink that much per side at -20 dBm.

Limits of these figures: schematic only, no mismatch (the OTA's offset and the replica's 1.8u
NMOS against the LNA's 9u fingers carry it; with I RS ~ 0.13 V, a few mV of offset is a few % of
G_m). The ratings figure is at the operating point only (lv nodes stay between vss and vdd; the hv
chain is unchanged). ivm spreads with the reference (128-214 uA) by design: it tracks the LNA's
current, not a fixed value. The ivm load here is a stand-in diode; the VM reference cell is not
connected. The start-up figure compares the transient's last point (3 us) with the operating
point. sic_en is held at vdd as a DC source during the ramp, as benches/harness.inc does.
