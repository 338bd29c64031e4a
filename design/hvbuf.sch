v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hvbuf: per side an sg13_hv NMOS source follower (drain vddh, gate x, source b) over an sg13_hv NMOS sink at vbh.
vbh from bias (diode-connected hv nmos 12u/0.5u ng=2, the sink / 20, at 100 uA); bias pulls vbh to vss to turn the sinks off.
Zout ~ 1/(gm (1 - Cgs/(Cgs + Cx)) + gmb) <= 60 ohm needs ~2 mA (1.5 mA gave ~70 ohm at any width); 2 x 2.1 mA x 3.3 V = 13.9 mW.} -800 -700 0 0 0.3 0.3 {}
C {ipin.sym} -800 -500 0 0 {name=l1 lab=x_p}
C {ipin.sym} -800 -480 0 0 {name=l2 lab=x_n}
C {opin.sym} -800 -460 0 0 {name=l3 lab=b_p}
C {opin.sym} -800 -440 0 0 {name=l4 lab=b_n}
C {ipin.sym} -800 -420 0 0 {name=l5 lab=vbh}
C {iopin.sym} -800 -400 0 0 {name=l6 lab=vddh}
C {iopin.sym} -800 -380 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=Mfp l=0.45u w=10u ng=2 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l8 lab=vddh}
C {lab_pin.sym} -320 -200 0 0 {name=l9 lab=x_p}
C {lab_pin.sym} -280 -170 0 1 {name=l10 lab=b_p}
C {lab_pin.sym} -280 -200 0 1 {name=l11 lab=vss}
T {Mf: 32 x 10u/0.45u ng=2 (320u): gm+gmb ~22 mS at 2.1 mA, Zout ~52 ohm <= 60; wider adds input cap (0.3 fF/um overlap) at x; same unit as the vbx replica in bias_hv} -240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=Mkp l=0.5u w=12u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l12 lab=b_p}
C {lab_pin.sym} -320 0 0 0 {name=l13 lab=vbh}
C {lab_pin.sym} -280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l15 lab=vss}
T {Mk: 20 x 12u/0.5u ng=2: ~2.1 mA (20 x the 100 uA reference diode), Vdsat ~0.23 V < b trough ~0.5 V (vddh 3.0, step 0)} -240 -20 0 0 0.2 0.2 {}
C {capa.sym} -100 0 0 0 {name=Cwbp value=20f}
C {lab_pin.sym} -100 -30 0 1 {name=l16 lab=b_p}
C {lab_pin.sym} -100 30 0 1 {name=l17 lab=vss}
T {estimate: wire load of b to the polyphase, 20 fF (not drawn)} -40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=Mfn l=0.45u w=10u ng=2 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l18 lab=vddh}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=x_n}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=b_n}
C {lab_pin.sym} 320 -200 0 1 {name=l21 lab=vss}
T {as on the p side} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mkn l=0.5u w=12u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=b_n}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=vbh}
C {lab_pin.sym} 320 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l25 lab=vss}
T {as on the p side} 360 -20 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=Cwbn value=20f}
C {lab_pin.sym} 500 -30 0 1 {name=l26 lab=b_n}
C {lab_pin.sym} 500 30 0 1 {name=l27 lab=vss}
T {as on the p side} 560 -20 0 0 0.2 0.2 {}
