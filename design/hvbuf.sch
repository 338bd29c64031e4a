v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hvbuf: per side an sg13_hv NMOS source follower (drain vddh, gate x, source b) over an sg13_hv NMOS sink, class AB.
Each sink gate is AC-coupled from the opposite side's x and biased from vbh through a small rppd: when a follower's gate
falls, its sink pulls harder, so the follower carries the polyphase's peak current without cutting off.
vbh from bias (diode-connected hv nmos 12u/0.5u ng=2 at 100 uA, the sink is 15 of it); vbh at vss turns the sinks off.} -800 -760 0 0 0.3 0.3 {}
C {ipin.sym} -800 -500 0 0 {name=l1 lab=x_p}
C {ipin.sym} -800 -480 0 0 {name=l2 lab=x_n}
C {opin.sym} -800 -460 0 0 {name=l3 lab=b_p}
C {opin.sym} -800 -440 0 0 {name=l4 lab=b_n}
C {ipin.sym} -800 -420 0 0 {name=l5 lab=vbh}
C {iopin.sym} -800 -400 0 0 {name=l6 lab=vddh}
C {iopin.sym} -800 -380 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=Mfp l=0.45u w=10u ng=2 m=52 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l8 lab=vddh}
C {lab_pin.sym} -320 -200 0 0 {name=l9 lab=x_p}
C {lab_pin.sym} -280 -170 0 1 {name=l10 lab=b_p}
C {lab_pin.sym} -280 -200 0 1 {name=l11 lab=vss}
T {Mf: 52 x 10u/0.45u ng=2 (520u): output impedance 58.6 ohm at ss_hot on 1.53 mA (32 units gave 67 ohm);
its input capacitance takes ~0.9 dB off the divider's range; same unit as the vbx replica in bias_hv} -240 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=Mkp l=0.5u w=12u ng=2 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l12 lab=b_p}
C {lab_pin.sym} -320 0 0 0 {name=l13 lab=sk_p}
C {lab_pin.sym} -280 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l15 lab=vss}
T {Mk: 28 x 12u/0.5u ng=2: 28 x the vbh reference diode, whose mirror gives 80-90 uA over the corners (about 2.4 mA): the
polyphase at 402 ohm draws half as much again as at 604 ohm; there 24 units kept the follower at 0.29 of its DC at its trough
and 26 units 0.31 (ss_hot, drawn VM), and at 302 ohm 17 units left it at 0.11} -240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 100 0 0 {name=Ckp model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} -500 70 0 1 {name=l16 lab=x_n}
C {lab_pin.sym} -500 130 0 1 {name=l17 lab=sk_p}
T {Ck: cap_cmim 12u x 12u, ~216 fF from the opposite x: the sink's gate-drain capacitance sees b in antiphase,
so the coupling must be large against it (8u left the follower at 28-32% of its DC, 12u at 46% at ss_hot); 12u takes
the follower's large-signal gain change from 0.28-0.62% (10u) to 0.05-0.26%, while 14u and 17u over-drive the sink} -460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 200 0 0 {name=Rkp w=1u l=1u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -300 170 0 1 {name=l18 lab=sk_p}
C {lab_pin.sym} -300 230 0 1 {name=l19 lab=vbh}
T {Rk: rppd 1u x 1u, ~330 ohm to vbh: with Ck at 10u the coupling led x by 46-50 deg (0.12-0.17 of it), as the polyphase's
current leads b; a 100 kohm bias (no lead) left the follower at 19% of its DC; bias time constant 0.14-0.17 ns} -240 190 0 0 0.2 0.2 {}
C {capa.sym} -100 0 0 0 {name=Cwbp value=20f}
C {lab_pin.sym} -100 -30 0 1 {name=l20 lab=b_p}
C {lab_pin.sym} -100 30 0 1 {name=l21 lab=vss}
T {estimate: wire load of b to the polyphase, 20 fF (not drawn)} -40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Mfn l=0.45u w=10u ng=2 m=52 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l22 lab=vddh}
C {lab_pin.sym} 480 -200 0 0 {name=l23 lab=x_n}
C {lab_pin.sym} 520 -170 0 1 {name=l24 lab=b_n}
C {lab_pin.sym} 520 -200 0 1 {name=l25 lab=vss}
T {as on the p side} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=Mkn l=0.5u w=12u ng=2 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l26 lab=b_n}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=sk_n}
C {lab_pin.sym} 520 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l29 lab=vss}
T {as on the p side} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Ckn model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l30 lab=x_p}
C {lab_pin.sym} 300 130 0 1 {name=l31 lab=sk_n}
T {as on the p side, from x_p} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=Rkn w=1u l=1u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 170 0 1 {name=l32 lab=sk_n}
C {lab_pin.sym} 500 230 0 1 {name=l33 lab=vbh}
T {as on the p side} 560 190 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=Cwbn value=20f}
C {lab_pin.sym} 700 -30 0 1 {name=l34 lab=b_n}
C {lab_pin.sym} 700 30 0 1 {name=l35 lab=vss}
T {as on the p side} 760 -20 0 0 0.2 0.2 {}
