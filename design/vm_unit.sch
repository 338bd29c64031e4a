v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm_unit: one unit of the vector modulator array (63 per axis). Straight pair M1/M2 (g_p -> out_p, g_n -> out_n)
and crossed pair M5/M6 (g_p -> out_n, g_n -> out_p) on the same gates; each pair has split tails (one sink per
source node) and a degeneration resistor between its source nodes, which carries no DC (R2).
Tail gates: ts (straight) and tc (crossed), each at vbnf (95 uA per sink), vbnh (47 uA) or vss, chosen in vm_slice_ctl.} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1,M2,M5,M6: W=6u L=0.13u ng=2: 95 uA at Vov ~0.14 V (<= 0.15 V), gm ~1.0 mS;
minimum L and two fingers with a shared drain keep the gate and out loads small} -420 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -200 0 0 {name=p1 lab=g_p}
C {lab_pin.sym} -180 -230 0 1 {name=p2 lab=out_p}
C {lab_pin.sym} -180 -170 0 1 {name=p3 lab=sa1}
C {lab_pin.sym} -180 -200 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p5 lab=g_n}
C {lab_pin.sym} 20 -230 0 1 {name=p6 lab=out_n}
C {lab_pin.sym} 20 -170 0 1 {name=p7 lab=sa2}
C {lab_pin.sym} 20 -200 0 1 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R1 w=0.5e-6 l=7.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {R1,R2: rppd 0.5u x 7.5u, 3.9 kohm: with 2/gm ~2.0 kohm gives
V_lin = 95 uA x 5.8 kohm ~0.55 V (R2 linear range); no DC through it} -160 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -70 0 1 {name=p9 lab=sa2}
C {lab_pin.sym} -100 -130 0 1 {name=p10 lab=sa1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3,M4,M7,M8: W=8u L=0.5u ng=2: 95 uA at Vdsat ~0.23 V under a ~0.37 V source node; the split tails'
noise reaches out differentially, so they run at the largest overdrive the stack allows; L=0.5u for matching} -420 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 0 0 0 {name=p11 lab=ts}
C {lab_pin.sym} -180 -30 0 1 {name=p12 lab=sa1}
C {lab_pin.sym} -180 30 0 1 {name=p13 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p15 lab=ts}
C {lab_pin.sym} 20 -30 0 1 {name=p16 lab=sa2}
C {lab_pin.sym} 20 30 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=p19 lab=g_p}
C {lab_pin.sym} 220 -230 0 1 {name=p20 lab=out_n}
C {lab_pin.sym} 220 -170 0 1 {name=p21 lab=sb1}
C {lab_pin.sym} 220 -200 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=p23 lab=g_n}
C {lab_pin.sym} 420 -230 0 1 {name=p24 lab=out_p}
C {lab_pin.sym} 420 -170 0 1 {name=p25 lab=sb2}
C {lab_pin.sym} 420 -200 0 1 {name=p26 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R2 w=0.5e-6 l=7.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 300 -70 0 1 {name=p27 lab=sb2}
C {lab_pin.sym} 300 -130 0 1 {name=p28 lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=p29 lab=tc}
C {lab_pin.sym} 220 -30 0 1 {name=p30 lab=sb1}
C {lab_pin.sym} 220 30 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=p33 lab=tc}
C {lab_pin.sym} 420 -30 0 1 {name=p34 lab=sb2}
C {lab_pin.sym} 420 30 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p36 lab=vss}
C {ipin.sym} -600 -400 0 0 {name=p37 lab=g_p}
C {ipin.sym} -600 -370 0 0 {name=p38 lab=g_n}
C {iopin.sym} -500 -400 0 0 {name=p39 lab=out_p}
C {iopin.sym} -500 -370 0 0 {name=p40 lab=out_n}
C {ipin.sym} -600 -340 0 0 {name=p41 lab=ts}
C {ipin.sym} -600 -310 0 0 {name=p42 lab=tc}
C {iopin.sym} -500 -340 0 0 {name=p43 lab=vss}
