v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNP l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rx_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MNP: 8 x 9u / 0.13u, self-biased through Rf (gate DC = out DC ~0.59 V); ~1.8 mA at tt from the G_m loop: gm ~18 mS; minimum L for gm per pF at the input; bias holds its 1/40 replica} 60 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPP l=0.35u w=280u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=gp_p}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {MPP: 40 x 7u / 0.35u; gate at vbp from bias, whose constant-gm loop holds gm of a 1-finger replica (MRP) against an rppd: gm ~14 mS at tt, G_m ~32 mS per side; L=0.35u halves gds against 0.13u} 60 170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCP model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=gp_p}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=rx_p}
T {CCP: 5.0 pF, ties the PMOS gate to rx for AC: ~5x its gate capacitance (loses ~15% of gm_p); bottom plate (MINUS) on rx} 60 370 0 0 0.18 0.18 {}
C {capa.sym} 0 560 0 0 {name=CBP m=1 value=50f}
C {lab_pin.sym} 0 530 0 1 {name=l11 lab=rx_p}
C {lab_pin.sym} 0 590 0 1 {name=l12 lab=vss}
T {CBP: ESTIMATE, not a device: bottom-plate parasitic of CCP, whose Metal5 plate sits on rx (Metal5 to substrate ~7 aF/um^2 in the kit's extraction rules, plus fringe: ~1% of 5 pF)} 60 530 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RBP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 1 {name=l13 lab=gp_p}
C {lab_pin.sym} 0 750 0 1 {name=l14 lab=vbp}
T {RBP: ~20 kohm, DC bias of the PMOS gate from vbp; RB*CC = 100 ns (1.6 MHz corner), its noise shunted by the low impedance at rx} 60 690 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RFP w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 0 910 0 1 {name=l16 lab=fb_p}
T {RFP: rppd 2u x 5.5u, ~0.75 kohm feedback (was 490 ohm): with the feed gone and the canceller's 4 pF branch on out, a larger Rf cuts its noise (it was ~20 % of the output noise) and lifts gain; chosen with CS for S11 <= -12 dB over 860-960 MHz and the Norton current <= ~1.7 mA at ff_cold. fb_p is tied to rx_p by the level above; the split exists only so the stability bench can break the loop at RF} 60 850 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CSP model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l17 lab=rx_p}
C {lab_pin.sym} 0 1070 0 1 {name=l18 lab=vss}
T {CSP: cap_cmim 26.5u x 26.5u, ~1.06 pF shunt at rx (was 1.8 pF); with the series 11 nH coil it is the L-match from 50 ohm to the LNA input; re-centred for the larger Rf} 60 1010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNN l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=rx_n}
C {lab_pin.sym} 1520 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l26 lab=vss}
T {MNN: 8 x 9u / 0.13u, self-biased through Rf (gate DC = out DC ~0.59 V); ~1.8 mA at tt from the G_m loop: gm ~18 mS; minimum L for gm per pF at the input; bias holds its 1/40 replica} 1560 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPN l=0.35u w=280u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 1480 200 0 0 {name=l28 lab=gp_n}
C {lab_pin.sym} 1520 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=l30 lab=vdd}
T {MPN: 40 x 7u / 0.35u; gate at vbp from bias, whose constant-gm loop holds gm of a 1-finger replica (MRP) against an rppd: gm ~14 mS at tt, G_m ~32 mS per side; L=0.35u halves gds against 0.13u} 1560 170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CCN model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l31 lab=gp_n}
C {lab_pin.sym} 1500 430 0 1 {name=l32 lab=rx_n}
T {CCN: 5.0 pF, ties the PMOS gate to rx for AC: ~5x its gate capacitance (loses ~15% of gm_p); bottom plate (MINUS) on rx} 1560 370 0 0 0.18 0.18 {}
C {capa.sym} 1500 560 0 0 {name=CBN m=1 value=50f}
C {lab_pin.sym} 1500 530 0 1 {name=l33 lab=rx_n}
C {lab_pin.sym} 1500 590 0 1 {name=l34 lab=vss}
T {CBN: ESTIMATE, not a device: bottom-plate parasitic of CCN, whose Metal5 plate sits on rx (Metal5 to substrate ~7 aF/um^2 in the kit's extraction rules, plus fringe: ~1% of 5 pF)} 1560 530 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 720 0 0 {name=RBN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 690 0 1 {name=l35 lab=gp_n}
C {lab_pin.sym} 1500 750 0 1 {name=l36 lab=vbp}
T {RBN: ~20 kohm, DC bias of the PMOS gate from vbp; RB*CC = 100 ns (1.6 MHz corner), its noise shunted by the low impedance at rx} 1560 690 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1500 880 0 0 {name=RFN w=2e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 850 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} 1500 910 0 1 {name=l38 lab=fb_n}
T {RFN: rppd 2u x 5.5u, ~0.75 kohm feedback (was 490 ohm): with the feed gone and the canceller's 4 pF branch on out, a larger Rf cuts its noise (it was ~20 % of the output noise) and lifts gain; chosen with CS for S11 <= -12 dB over 860-960 MHz and the Norton current <= ~1.7 mA at ff_cold. fb_n is tied to rx_n by the level above; the split exists only so the stability bench can break the loop at RF} 1560 850 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=CSN model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 1 {name=l39 lab=rx_n}
C {lab_pin.sym} 1500 1070 0 1 {name=l40 lab=vss}
T {CSN: cap_cmim 26.5u x 26.5u, ~1.06 pF shunt at rx (was 1.8 pF); with the series 11 nH coil it is the L-match from 50 ohm to the LNA input; re-centred for the larger Rf} 1560 1010 0 0 0.18 0.18 {}
T {lna: differential current-reuse resistive-feedback LNA, one half per side; no DC feed (the canceller now couples into out through its own capacitor, so no VM DC enters out). Sized at tt, vdd 1.2 V, 27 C; bench benches/blocks/lna_tt.sp} -400 -300 0 0 0.18 0.18 {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=rx_p}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=rx_n}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=fb_p}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=fb_n}
C {opin.sym} -400 -80 0 0 {name=p4 lab=out_p}
C {opin.sym} -400 -50 0 0 {name=p5 lab=out_n}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 70 0 0 {name=p9 lab=vss}
