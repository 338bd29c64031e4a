v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfeed: centre-tapped tank on out, one PMOS feed into its centre tap, and a two-stage loop that holds out's common mode at a scaled replica of one LNA half. Sized at tt; bench benches/blocks/cmfeed_corners.sp} -400 -300 0 0 0.18 0.18 {}
C {sg13g2_pr/inductor3.sym} 0 0 0 0 {name=L1 model=inductor3 spiceprefix=X device=inductor3 w=15e-6 s=2.1e-6 d=430e-6 nr_r=7 m=1 value=1n footprint=1206}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=ct}
C {lab_pin.sym} 0 30 0 1 {name=l3 lab=out_n}
C {lab_pin.sym} 30 30 0 1 {name=l4 lab=vss}
T {L1: 21.1 nH differential, Q 10.0 at 915 MHz by the lumped model's equations (not simulated); 7 turns and d set for the flattest gain over 860-960 MHz (tt) with the drawn VM's 0.85 pF of out wiring, its devices, the LNA and the load. w=15u keeps the DC drop per half to 13 mA x 7.5 ohm} 80 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MF l=0.2u w=3000u ng=300 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=ct}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=cmg}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vdd}
T {MF: 300 x 10u / 0.2u; 0.2-26.4 mA into the centre tap; Vsg 0.6 V at 26 mA (tt) leaves Vsd 0.45 V; its noise reaches both halves equally (common mode)} 60 280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RSP w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 0 530 0 1 {name=l10 lab=cm}
T {RSP: ~80 kohm, CM sense; its noise is 0.1% of the LNA's} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=RSN w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 620 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 0 680 0 1 {name=l12 lab=cm}
T {RSN: as RSP} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNR l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l13 lab=tg}
C {lab_pin.sym} -20 850 0 0 {name=l14 lab=tg}
C {lab_pin.sym} 20 880 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l16 lab=vss}
T {MNR: replica of the LNA NMOS at 1/40 current; W 2.3u (not 1.8u: narrow-width Vth) puts the target 3-7 mV above the LNA's own out DC, so the feed never sinks} 60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPR l=0.35u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1080 0 1 {name=l17 lab=tg}
C {lab_pin.sym} -20 1050 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 1020 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l20 lab=vdd}
T {MPR: one finger of the LNA PMOS (1/40) at vbp; no resistor: no DC flows in the LNA's Rf} 60 1030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=tg}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
T {M1, M2: input pair at out's level (0.63-0.74 V): weak inversion leaves the tail 0.36 V and cmo room down to ~0.45 V} 1060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=cmo}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=cm}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
T {M2: as M1} 1060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 1020 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l32 lab=vdd}
T {M3, M4: mirror, Vsg ~0.47 V at 7 uA} 1060 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l33 lab=cmo}
C {lab_pin.sym} 980 600 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 1020 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l36 lab=vdd}
T {M4: as M3} 1060 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 980 800 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1020 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l40 lab=vss}
T {M5: tail, 14 uA} 1060 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 980 1000 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1020 1030 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l44 lab=vss}
T {M6: bias diode} 1060 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M7 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 980 1200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1020 1170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l48 lab=vdd}
T {M7: 1/7 of the vbp diode: 14 uA; vbp biases everything, so nothing here is self-biased} 1060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M8 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l49 lab=cmd}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=cmo}
C {lab_pin.sym} 2020 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vdd}
T {M8: second stage, 8 x M3 at 56 uA: balanced with M9 at zero input; gain ~25 so the loop gain at DC is >1000 with the VM on} 2060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=cmd}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=vss}
T {M9: 4 x M5, 56 uA; pulls the feed gate down to full current, and puts the feed gate's pole above the crossing} 2060 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 1 {name=l57 lab=cmd}
C {lab_pin.sym} 2000 430 0 1 {name=l58 lab=cz}
T {RZ: ~3.3 kohm, moves the Miller zero into the left half plane} 2060 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 550 0 0 {name=CC model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 520 0 1 {name=l59 lab=cz}
C {lab_pin.sym} 2000 580 0 1 {name=l60 lab=cmo}
T {CC: 12 pF Miller, dominant pole: with the VM's real load on out, 5.4 pF left 29 deg at tt; 12 pF gives 69 deg} 2060 530 0 0 0.15 0.15 {}
T {cmd and cmg are split only so that the stability bench can break the loop at the feed gate; the level above joins them} 2000 700 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=out_p}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=out_n}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -50 0 0 {name=p5 lab=cmd}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=cmg}
