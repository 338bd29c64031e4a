v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdiv: tap attenuator, per side: series Cs from tap to node x, shunt C0 plus binary Cu..16Cu, each through an sg13_hv NMOS switch to vss (switch on = more attenuation).
x/tap ~ Cs / (Cs + C0 + on caps + off-branch parasitics + follower input); range 20log(1+31a), first step 20log(1+a), a = Cu/Ctot(step 0).
A shunt divider's largest steps are its first: range >= 21 dB with steps <= 2.5 dB leaves a ~0.33-0.35; the LSB cap is ~0.87 Cu to even the first two steps.
Follower input (~240 fF, hv overlap caps) and off-branch parasitics (~3.5%% of each cap) sit in Ctot(step 0): x/tap ~0.47 (x ~0.71 V pk at a 1.5 V tap).} -1400 -1300 0 0 0.3 0.3 {}
C {ipin.sym} -1400 -1100 0 0 {name=l1 lab=tap_p}
C {ipin.sym} -1400 -1080 0 0 {name=l2 lab=tap_n}
C {opin.sym} -1400 -1060 0 0 {name=l3 lab=x_p}
C {opin.sym} -1400 -1040 0 0 {name=l4 lab=x_n}
C {ipin.sym} -1400 -1020 0 0 {name=l5 lab=dstep0}
C {ipin.sym} -1400 -1000 0 0 {name=l6 lab=dstep1}
C {ipin.sym} -1400 -980 0 0 {name=l7 lab=dstep2}
C {ipin.sym} -1400 -960 0 0 {name=l8 lab=dstep3}
C {ipin.sym} -1400 -940 0 0 {name=l9 lab=dstep4}
C {ipin.sym} -1400 -920 0 0 {name=l10 lab=vbx}
C {ipin.sym} -1400 -900 0 0 {name=l11 lab=vgr}
C {iopin.sym} -1400 -880 0 0 {name=l12 lab=vdd}
C {iopin.sym} -1400 -860 0 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1000 -700 0 0 {name=Csp model=cap_cmim w=24.44u l=24.44u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -730 0 1 {name=l14 lab=x_p}
C {lab_pin.sym} -1000 -670 0 1 {name=l15 lab=tap_p}
T {Cs: 24.44u sq, ~900 fF: x/tap = Cs/Ctot; >> follower input so that its spread moves x/tap little; Metal5 plate on the tap side (its parasitic loads the 50 ohm tap, not x)} -940 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 -500 0 0 {name=C0p model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -530 0 1 {name=l16 lab=x_p}
C {lab_pin.sym} -1000 -470 0 1 {name=l17 lab=vss}
T {C0: 5.11u sq, ~40 fF: trim of x/tap at step 0 (the parasitics already fill most of Ctot(step 0))} -940 -520 0 0 0.2 0.2 {}
C {capa.sym} -1000 -300 0 0 {name=Cwxp value=10f}
C {lab_pin.sym} -1000 -330 0 1 {name=l18 lab=x_p}
C {lab_pin.sym} -1000 -270 0 1 {name=l19 lab=vss}
T {estimate: wire load of node x, 10 fF (not drawn)} -940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -300 0 0 {name=Rxp w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -700 -330 0 1 {name=l20 lab=x_p}
C {lab_pin.sym} -700 -270 0 1 {name=l21 lab=vbx}
T {Rx: rppd 0.5u x 196u, ~100 kohm: DC bias of x at vbx; >> |Zx| ~90 ohm at step 0 (loss < 0.1 deg)} -640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -700 0 0 {name=Cb0p model=cap_cmim w=21.4u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -700 -730 0 1 {name=l22 lab=x_p}
C {lab_pin.sym} -700 -670 0 1 {name=l23 lab=d0_p}
T {Cb1..Cb4: 2..16 x Cu, unit 22.95u sq ~790 fF (unit copies match); 12% above the first cut's, for the class-AB
follower's larger input; Metal5 plate on the switch side. Cb0 (LSB): 21.4u sq ~687 fF = 0.87 Cu: evens the first two steps} -640 -720 0 0 0.2 0.2 {}
C {capa.sym} -580 -640 0 0 {name=Cbp0p value=5.7f}
C {lab_pin.sym} -580 -670 0 1 {name=l24 lab=d0_p}
C {lab_pin.sym} -580 -610 0 1 {name=l25 lab=vss}
T {estimate: Metal5 bottom plate to substrate, 5.7 fF per unit (7.1 aF/um2 + 27.5 aF/um)} -520 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -600 0 0 {name=Ms0p l=0.45u w=46u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -630 0 1 {name=l26 lab=d0_p}
C {lab_pin.sym} -720 -600 0 0 {name=l27 lab=g0}
C {lab_pin.sym} -680 -570 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -680 -600 0 1 {name=l29 lab=vss}
T {Ms0..Ms4: 1..16 x (46u/0.45u ng=4), gate at vgr: Ron ~33 ohm against Cu (Xc ~245 ohm): wRC ~0.13 rad, ~1.7 deg on the largest step;
off: Cgd(overlap)+Cdb ~0.35 fF/um = 2.3% of the cap it serves (a larger switch fills Ctot(step 0) with parasitics)} -640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -480 0 0 {name=Rd0p w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -700 -510 0 1 {name=l30 lab=d0_p}
C {lab_pin.sym} -700 -450 0 1 {name=l31 lab=r0_p}
T {Rd: rppd 0.5u x 196u, ~100 kohm: holds an off switch's drain at vbx (never below 0 V, R6)} -640 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -380 0 0 {name=Mg0p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -350 0 1 {name=l32 lab=r0_p}
C {lab_pin.sym} -720 -380 0 0 {name=l33 lab=g0}
C {lab_pin.sym} -680 -410 0 1 {name=l34 lab=vbx}
C {lab_pin.sym} -680 -380 0 1 {name=l35 lab=vgr}
T {Mg: hv pmos 1u/0.5u: opens Rd while its switch is on, so vbx carries no current at any step} -640 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -700 0 0 {name=Cb1p model=cap_cmim w=22.95u l=22.95u m=2 spiceprefix=X}
C {lab_pin.sym} -400 -730 0 1 {name=l36 lab=x_p}
C {lab_pin.sym} -400 -670 0 1 {name=l37 lab=d1_p}
T {bit 1: 2 unit copies of Cu} -340 -720 0 0 0.2 0.2 {}
C {capa.sym} -280 -640 0 0 {name=Cbp1p value=11.4f}
C {lab_pin.sym} -280 -670 0 1 {name=l38 lab=d1_p}
C {lab_pin.sym} -280 -610 0 1 {name=l39 lab=vss}
T {estimate: 2 x the unit's bottom plate} -220 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -600 0 0 {name=Ms1p l=0.45u w=46u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l40 lab=d1_p}
C {lab_pin.sym} -420 -600 0 0 {name=l41 lab=g1}
C {lab_pin.sym} -380 -570 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -380 -600 0 1 {name=l43 lab=vss}
T {2 unit copies of the switch, as its cap} -340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -480 0 0 {name=Rd1p w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 -510 0 1 {name=l44 lab=d1_p}
C {lab_pin.sym} -400 -450 0 1 {name=l45 lab=r1_p}
T {as Rd0: one size serves every bit (a larger cap leaves its off node at lower impedance)} -340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -380 0 0 {name=Mg1p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -350 0 1 {name=l46 lab=r1_p}
C {lab_pin.sym} -420 -380 0 0 {name=l47 lab=g1}
C {lab_pin.sym} -380 -410 0 1 {name=l48 lab=vbx}
C {lab_pin.sym} -380 -380 0 1 {name=l49 lab=vgr}
T {as Mg0: carries no current, one size serves every bit} -340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -700 0 0 {name=Cb2p model=cap_cmim w=22.95u l=22.95u m=4 spiceprefix=X}
C {lab_pin.sym} -100 -730 0 1 {name=l50 lab=x_p}
C {lab_pin.sym} -100 -670 0 1 {name=l51 lab=d2_p}
T {bit 2: 4 unit copies of Cu} -40 -720 0 0 0.2 0.2 {}
C {capa.sym} 20 -640 0 0 {name=Cbp2p value=22.8f}
C {lab_pin.sym} 20 -670 0 1 {name=l52 lab=d2_p}
C {lab_pin.sym} 20 -610 0 1 {name=l53 lab=vss}
T {estimate: 4 x the unit's bottom plate} 80 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -600 0 0 {name=Ms2p l=0.45u w=46u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -630 0 1 {name=l54 lab=d2_p}
C {lab_pin.sym} -120 -600 0 0 {name=l55 lab=g2}
C {lab_pin.sym} -80 -570 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -80 -600 0 1 {name=l57 lab=vss}
T {4 unit copies of the switch, as its cap} -40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -480 0 0 {name=Rd2p w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -100 -510 0 1 {name=l58 lab=d2_p}
C {lab_pin.sym} -100 -450 0 1 {name=l59 lab=r2_p}
T {as Rd0: one size serves every bit (a larger cap leaves its off node at lower impedance)} -40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -380 0 0 {name=Mg2p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l60 lab=r2_p}
C {lab_pin.sym} -120 -380 0 0 {name=l61 lab=g2}
C {lab_pin.sym} -80 -410 0 1 {name=l62 lab=vbx}
C {lab_pin.sym} -80 -380 0 1 {name=l63 lab=vgr}
T {as Mg0: carries no current, one size serves every bit} -40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -700 0 0 {name=Cb3p model=cap_cmim w=22.95u l=22.95u m=8 spiceprefix=X}
C {lab_pin.sym} 200 -730 0 1 {name=l64 lab=x_p}
C {lab_pin.sym} 200 -670 0 1 {name=l65 lab=d3_p}
T {bit 3: 8 unit copies of Cu} 260 -720 0 0 0.2 0.2 {}
C {capa.sym} 320 -640 0 0 {name=Cbp3p value=45.6f}
C {lab_pin.sym} 320 -670 0 1 {name=l66 lab=d3_p}
C {lab_pin.sym} 320 -610 0 1 {name=l67 lab=vss}
T {estimate: 8 x the unit's bottom plate} 380 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=Ms3p l=0.45u w=46u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l68 lab=d3_p}
C {lab_pin.sym} 180 -600 0 0 {name=l69 lab=g3}
C {lab_pin.sym} 220 -570 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l71 lab=vss}
T {8 unit copies of the switch, as its cap} 260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -480 0 0 {name=Rd3p w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 -510 0 1 {name=l72 lab=d3_p}
C {lab_pin.sym} 200 -450 0 1 {name=l73 lab=r3_p}
T {as Rd0: one size serves every bit (a larger cap leaves its off node at lower impedance)} 260 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -380 0 0 {name=Mg3p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l74 lab=r3_p}
C {lab_pin.sym} 180 -380 0 0 {name=l75 lab=g3}
C {lab_pin.sym} 220 -410 0 1 {name=l76 lab=vbx}
C {lab_pin.sym} 220 -380 0 1 {name=l77 lab=vgr}
T {as Mg0: carries no current, one size serves every bit} 260 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -700 0 0 {name=Cb4p model=cap_cmim w=22.95u l=22.95u m=16 spiceprefix=X}
C {lab_pin.sym} 500 -730 0 1 {name=l78 lab=x_p}
C {lab_pin.sym} 500 -670 0 1 {name=l79 lab=d4_p}
T {bit 4: 16 unit copies of Cu} 560 -720 0 0 0.2 0.2 {}
C {capa.sym} 620 -640 0 0 {name=Cbp4p value=91.2f}
C {lab_pin.sym} 620 -670 0 1 {name=l80 lab=d4_p}
C {lab_pin.sym} 620 -610 0 1 {name=l81 lab=vss}
T {estimate: 16 x the unit's bottom plate} 680 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -600 0 0 {name=Ms4p l=0.45u w=46u ng=4 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l82 lab=d4_p}
C {lab_pin.sym} 480 -600 0 0 {name=l83 lab=g4}
C {lab_pin.sym} 520 -570 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 520 -600 0 1 {name=l85 lab=vss}
T {16 unit copies of the switch, as its cap} 560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -480 0 0 {name=Rd4p w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 -510 0 1 {name=l86 lab=d4_p}
C {lab_pin.sym} 500 -450 0 1 {name=l87 lab=r4_p}
T {as Rd0: one size serves every bit (a larger cap leaves its off node at lower impedance)} 560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -380 0 0 {name=Mg4p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l88 lab=r4_p}
C {lab_pin.sym} 480 -380 0 0 {name=l89 lab=g4}
C {lab_pin.sym} 520 -410 0 1 {name=l90 lab=vbx}
C {lab_pin.sym} 520 -380 0 1 {name=l91 lab=vgr}
T {as Mg0: carries no current, one size serves every bit} 560 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 200 0 0 {name=Csn model=cap_cmim w=24.44u l=24.44u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 170 0 1 {name=l92 lab=x_n}
C {lab_pin.sym} -1000 230 0 1 {name=l93 lab=tap_n}
T {as on the p side} -940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 400 0 0 {name=C0n model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 370 0 1 {name=l94 lab=x_n}
C {lab_pin.sym} -1000 430 0 1 {name=l95 lab=vss}
T {as on the p side} -940 380 0 0 0.2 0.2 {}
C {capa.sym} -1000 600 0 0 {name=Cwxn value=10f}
C {lab_pin.sym} -1000 570 0 1 {name=l96 lab=x_n}
C {lab_pin.sym} -1000 630 0 1 {name=l97 lab=vss}
T {as on the p side} -940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 600 0 0 {name=Rxn w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -700 570 0 1 {name=l98 lab=x_n}
C {lab_pin.sym} -700 630 0 1 {name=l99 lab=vbx}
T {as on the p side} -640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 200 0 0 {name=Cb0n model=cap_cmim w=21.4u l=21.4u m=1 spiceprefix=X}
C {lab_pin.sym} -700 170 0 1 {name=l100 lab=x_n}
C {lab_pin.sym} -700 230 0 1 {name=l101 lab=d0_n}
T {as on the p side} -640 180 0 0 0.2 0.2 {}
C {capa.sym} -580 260 0 0 {name=Cbp0n value=5.7f}
C {lab_pin.sym} -580 230 0 1 {name=l102 lab=d0_n}
C {lab_pin.sym} -580 290 0 1 {name=l103 lab=vss}
T {as on the p side} -520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 300 0 0 {name=Ms0n l=0.45u w=46u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 1 {name=l104 lab=d0_n}
C {lab_pin.sym} -720 300 0 0 {name=l105 lab=g0}
C {lab_pin.sym} -680 330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} -680 300 0 1 {name=l107 lab=vss}
T {as on the p side} -640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 420 0 0 {name=Rd0n w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -700 390 0 1 {name=l108 lab=d0_n}
C {lab_pin.sym} -700 450 0 1 {name=l109 lab=r0_n}
T {as on the p side} -640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 520 0 0 {name=Mg0n l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 550 0 1 {name=l110 lab=r0_n}
C {lab_pin.sym} -720 520 0 0 {name=l111 lab=g0}
C {lab_pin.sym} -680 490 0 1 {name=l112 lab=vbx}
C {lab_pin.sym} -680 520 0 1 {name=l113 lab=vgr}
T {as on the p side} -640 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 0 {name=Cb1n model=cap_cmim w=22.95u l=22.95u m=2 spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l114 lab=x_n}
C {lab_pin.sym} -400 230 0 1 {name=l115 lab=d1_n}
T {as on the p side} -340 180 0 0 0.2 0.2 {}
C {capa.sym} -280 260 0 0 {name=Cbp1n value=11.4f}
C {lab_pin.sym} -280 230 0 1 {name=l116 lab=d1_n}
C {lab_pin.sym} -280 290 0 1 {name=l117 lab=vss}
T {as on the p side} -220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=Ms1n l=0.45u w=46u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l118 lab=d1_n}
C {lab_pin.sym} -420 300 0 0 {name=l119 lab=g1}
C {lab_pin.sym} -380 330 0 1 {name=l120 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l121 lab=vss}
T {as on the p side} -340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 420 0 0 {name=Rd1n w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -400 390 0 1 {name=l122 lab=d1_n}
C {lab_pin.sym} -400 450 0 1 {name=l123 lab=r1_n}
T {as on the p side} -340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 520 0 0 {name=Mg1n l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 550 0 1 {name=l124 lab=r1_n}
C {lab_pin.sym} -420 520 0 0 {name=l125 lab=g1}
C {lab_pin.sym} -380 490 0 1 {name=l126 lab=vbx}
C {lab_pin.sym} -380 520 0 1 {name=l127 lab=vgr}
T {as on the p side} -340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=Cb2n model=cap_cmim w=22.95u l=22.95u m=4 spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=l128 lab=x_n}
C {lab_pin.sym} -100 230 0 1 {name=l129 lab=d2_n}
T {as on the p side} -40 180 0 0 0.2 0.2 {}
C {capa.sym} 20 260 0 0 {name=Cbp2n value=22.8f}
C {lab_pin.sym} 20 230 0 1 {name=l130 lab=d2_n}
C {lab_pin.sym} 20 290 0 1 {name=l131 lab=vss}
T {as on the p side} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=Ms2n l=0.45u w=46u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l132 lab=d2_n}
C {lab_pin.sym} -120 300 0 0 {name=l133 lab=g2}
C {lab_pin.sym} -80 330 0 1 {name=l134 lab=vss}
C {lab_pin.sym} -80 300 0 1 {name=l135 lab=vss}
T {as on the p side} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 420 0 0 {name=Rd2n w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -100 390 0 1 {name=l136 lab=d2_n}
C {lab_pin.sym} -100 450 0 1 {name=l137 lab=r2_n}
T {as on the p side} -40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 520 0 0 {name=Mg2n l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 550 0 1 {name=l138 lab=r2_n}
C {lab_pin.sym} -120 520 0 0 {name=l139 lab=g2}
C {lab_pin.sym} -80 490 0 1 {name=l140 lab=vbx}
C {lab_pin.sym} -80 520 0 1 {name=l141 lab=vgr}
T {as on the p side} -40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cb3n model=cap_cmim w=22.95u l=22.95u m=8 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l142 lab=x_n}
C {lab_pin.sym} 200 230 0 1 {name=l143 lab=d3_n}
T {as on the p side} 260 180 0 0 0.2 0.2 {}
C {capa.sym} 320 260 0 0 {name=Cbp3n value=45.6f}
C {lab_pin.sym} 320 230 0 1 {name=l144 lab=d3_n}
C {lab_pin.sym} 320 290 0 1 {name=l145 lab=vss}
T {as on the p side} 380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=Ms3n l=0.45u w=46u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l146 lab=d3_n}
C {lab_pin.sym} 180 300 0 0 {name=l147 lab=g3}
C {lab_pin.sym} 220 330 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l149 lab=vss}
T {as on the p side} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 420 0 0 {name=Rd3n w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 200 390 0 1 {name=l150 lab=d3_n}
C {lab_pin.sym} 200 450 0 1 {name=l151 lab=r3_n}
T {as on the p side} 260 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 520 0 0 {name=Mg3n l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l152 lab=r3_n}
C {lab_pin.sym} 180 520 0 0 {name=l153 lab=g3}
C {lab_pin.sym} 220 490 0 1 {name=l154 lab=vbx}
C {lab_pin.sym} 220 520 0 1 {name=l155 lab=vgr}
T {as on the p side} 260 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=Cb4n model=cap_cmim w=22.95u l=22.95u m=16 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l156 lab=x_n}
C {lab_pin.sym} 500 230 0 1 {name=l157 lab=d4_n}
T {as on the p side} 560 180 0 0 0.2 0.2 {}
C {capa.sym} 620 260 0 0 {name=Cbp4n value=91.2f}
C {lab_pin.sym} 620 230 0 1 {name=l158 lab=d4_n}
C {lab_pin.sym} 620 290 0 1 {name=l159 lab=vss}
T {as on the p side} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=Ms4n l=0.45u w=46u ng=4 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l160 lab=d4_n}
C {lab_pin.sym} 480 300 0 0 {name=l161 lab=g4}
C {lab_pin.sym} 520 330 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l163 lab=vss}
T {as on the p side} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 420 0 0 {name=Rd4n w=0.5u l=196u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 500 390 0 1 {name=l164 lab=d4_n}
C {lab_pin.sym} 500 450 0 1 {name=l165 lab=r4_n}
T {as on the p side} 560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 520 0 0 {name=Mg4n l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l166 lab=r4_n}
C {lab_pin.sym} 480 520 0 0 {name=l167 lab=g4}
C {lab_pin.sym} 520 490 0 1 {name=l168 lab=vbx}
C {lab_pin.sym} 520 520 0 1 {name=l169 lab=vgr}
T {as on the p side} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 1200 0 0 {name=Mil0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1170 0 1 {name=l170 lab=db0}
C {lab_pin.sym} -720 1200 0 0 {name=l171 lab=dstep0}
C {lab_pin.sym} -680 1230 0 1 {name=l172 lab=vss}
C {lab_pin.sym} -680 1200 0 1 {name=l173 lab=vss}
T {input inverter on vdd (sg13_lv 0.5u/1u at 0.13u): complement of dstep} -640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1100 0 0 {name=Mih0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1130 0 1 {name=l174 lab=db0}
C {lab_pin.sym} -720 1100 0 0 {name=l175 lab=dstep0}
C {lab_pin.sym} -680 1070 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} -680 1100 0 1 {name=l177 lab=vdd}
T {pmos of the input inverter: static, minimum} -640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1320 0 0 {name=Mpa0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1290 0 1 {name=l178 lab=a0}
C {lab_pin.sym} -720 1320 0 0 {name=l179 lab=dstep0}
C {lab_pin.sym} -680 1350 0 1 {name=l180 lab=vss}
C {lab_pin.sym} -680 1320 0 1 {name=l181 lab=vss}
T {pull-downs hv 4u/0.45u at vdd-level gates: win against the 0.5u/1u pmos latch at vdd 1.08 V} -640 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1420 0 0 {name=Mpb0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1390 0 1 {name=l182 lab=ab0}
C {lab_pin.sym} -720 1420 0 0 {name=l183 lab=db0}
C {lab_pin.sym} -680 1450 0 1 {name=l184 lab=vss}
C {lab_pin.sym} -680 1420 0 1 {name=l185 lab=vss}
T {pull-down of the other latch side, as Mpa0} -640 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1540 0 0 {name=Mla0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1570 0 1 {name=l186 lab=a0}
C {lab_pin.sym} -720 1540 0 0 {name=l187 lab=ab0}
C {lab_pin.sym} -680 1510 0 1 {name=l188 lab=vgr}
C {lab_pin.sym} -680 1540 0 1 {name=l189 lab=vgr}
T {cross-coupled latch on vgr (hv pmos 0.5u/1u, weak)} -640 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1640 0 0 {name=Mlb0 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1670 0 1 {name=l190 lab=ab0}
C {lab_pin.sym} -720 1640 0 0 {name=l191 lab=a0}
C {lab_pin.sym} -680 1610 0 1 {name=l192 lab=vgr}
C {lab_pin.sym} -680 1640 0 1 {name=l193 lab=vgr}
T {other latch pmos, as Mla0} -640 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 1760 0 0 {name=Mop0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1790 0 1 {name=l194 lab=g0}
C {lab_pin.sym} -720 1760 0 0 {name=l195 lab=a0}
C {lab_pin.sym} -680 1730 0 1 {name=l196 lab=vgr}
C {lab_pin.sym} -680 1760 0 1 {name=l197 lab=vgr}
T {output inverter on vgr (hv 4u/0.4u, 2u/0.45u): g = vgr when dstep = 1; drives both sides' switches, whose drain swings cancel at g} -640 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 1860 0 0 {name=Mon0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 1830 0 1 {name=l198 lab=g0}
C {lab_pin.sym} -720 1860 0 0 {name=l199 lab=a0}
C {lab_pin.sym} -680 1890 0 1 {name=l200 lab=vss}
C {lab_pin.sym} -680 1860 0 1 {name=l201 lab=vss}
T {output nmos: holds an off switch gate at 0 V (the two sides' drain swings cancel at g)} -640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1200 0 0 {name=Mil1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1170 0 1 {name=l202 lab=db1}
C {lab_pin.sym} -420 1200 0 0 {name=l203 lab=dstep1}
C {lab_pin.sym} -380 1230 0 1 {name=l204 lab=vss}
C {lab_pin.sym} -380 1200 0 1 {name=l205 lab=vss}
T {as in level shifter 0} -340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1100 0 0 {name=Mih1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1130 0 1 {name=l206 lab=db1}
C {lab_pin.sym} -420 1100 0 0 {name=l207 lab=dstep1}
C {lab_pin.sym} -380 1070 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} -380 1100 0 1 {name=l209 lab=vdd}
T {as in level shifter 0} -340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1320 0 0 {name=Mpa1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1290 0 1 {name=l210 lab=a1}
C {lab_pin.sym} -420 1320 0 0 {name=l211 lab=dstep1}
C {lab_pin.sym} -380 1350 0 1 {name=l212 lab=vss}
C {lab_pin.sym} -380 1320 0 1 {name=l213 lab=vss}
T {as in level shifter 0} -340 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1420 0 0 {name=Mpb1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1390 0 1 {name=l214 lab=ab1}
C {lab_pin.sym} -420 1420 0 0 {name=l215 lab=db1}
C {lab_pin.sym} -380 1450 0 1 {name=l216 lab=vss}
C {lab_pin.sym} -380 1420 0 1 {name=l217 lab=vss}
T {as in level shifter 0} -340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1540 0 0 {name=Mla1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1570 0 1 {name=l218 lab=a1}
C {lab_pin.sym} -420 1540 0 0 {name=l219 lab=ab1}
C {lab_pin.sym} -380 1510 0 1 {name=l220 lab=vgr}
C {lab_pin.sym} -380 1540 0 1 {name=l221 lab=vgr}
T {as in level shifter 0} -340 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1640 0 0 {name=Mlb1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1670 0 1 {name=l222 lab=ab1}
C {lab_pin.sym} -420 1640 0 0 {name=l223 lab=a1}
C {lab_pin.sym} -380 1610 0 1 {name=l224 lab=vgr}
C {lab_pin.sym} -380 1640 0 1 {name=l225 lab=vgr}
T {as in level shifter 0} -340 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1760 0 0 {name=Mop1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1790 0 1 {name=l226 lab=g1}
C {lab_pin.sym} -420 1760 0 0 {name=l227 lab=a1}
C {lab_pin.sym} -380 1730 0 1 {name=l228 lab=vgr}
C {lab_pin.sym} -380 1760 0 1 {name=l229 lab=vgr}
T {as in level shifter 0} -340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1860 0 0 {name=Mon1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1830 0 1 {name=l230 lab=g1}
C {lab_pin.sym} -420 1860 0 0 {name=l231 lab=a1}
C {lab_pin.sym} -380 1890 0 1 {name=l232 lab=vss}
C {lab_pin.sym} -380 1860 0 1 {name=l233 lab=vss}
T {as in level shifter 0} -340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1200 0 0 {name=Mil2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1170 0 1 {name=l234 lab=db2}
C {lab_pin.sym} -120 1200 0 0 {name=l235 lab=dstep2}
C {lab_pin.sym} -80 1230 0 1 {name=l236 lab=vss}
C {lab_pin.sym} -80 1200 0 1 {name=l237 lab=vss}
T {as in level shifter 0} -40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1100 0 0 {name=Mih2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1130 0 1 {name=l238 lab=db2}
C {lab_pin.sym} -120 1100 0 0 {name=l239 lab=dstep2}
C {lab_pin.sym} -80 1070 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} -80 1100 0 1 {name=l241 lab=vdd}
T {as in level shifter 0} -40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1320 0 0 {name=Mpa2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1290 0 1 {name=l242 lab=a2}
C {lab_pin.sym} -120 1320 0 0 {name=l243 lab=dstep2}
C {lab_pin.sym} -80 1350 0 1 {name=l244 lab=vss}
C {lab_pin.sym} -80 1320 0 1 {name=l245 lab=vss}
T {as in level shifter 0} -40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1420 0 0 {name=Mpb2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1390 0 1 {name=l246 lab=ab2}
C {lab_pin.sym} -120 1420 0 0 {name=l247 lab=db2}
C {lab_pin.sym} -80 1450 0 1 {name=l248 lab=vss}
C {lab_pin.sym} -80 1420 0 1 {name=l249 lab=vss}
T {as in level shifter 0} -40 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1540 0 0 {name=Mla2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1570 0 1 {name=l250 lab=a2}
C {lab_pin.sym} -120 1540 0 0 {name=l251 lab=ab2}
C {lab_pin.sym} -80 1510 0 1 {name=l252 lab=vgr}
C {lab_pin.sym} -80 1540 0 1 {name=l253 lab=vgr}
T {as in level shifter 0} -40 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1640 0 0 {name=Mlb2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1670 0 1 {name=l254 lab=ab2}
C {lab_pin.sym} -120 1640 0 0 {name=l255 lab=a2}
C {lab_pin.sym} -80 1610 0 1 {name=l256 lab=vgr}
C {lab_pin.sym} -80 1640 0 1 {name=l257 lab=vgr}
T {as in level shifter 0} -40 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1760 0 0 {name=Mop2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1790 0 1 {name=l258 lab=g2}
C {lab_pin.sym} -120 1760 0 0 {name=l259 lab=a2}
C {lab_pin.sym} -80 1730 0 1 {name=l260 lab=vgr}
C {lab_pin.sym} -80 1760 0 1 {name=l261 lab=vgr}
T {as in level shifter 0} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1860 0 0 {name=Mon2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1830 0 1 {name=l262 lab=g2}
C {lab_pin.sym} -120 1860 0 0 {name=l263 lab=a2}
C {lab_pin.sym} -80 1890 0 1 {name=l264 lab=vss}
C {lab_pin.sym} -80 1860 0 1 {name=l265 lab=vss}
T {as in level shifter 0} -40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mil3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l266 lab=db3}
C {lab_pin.sym} 180 1200 0 0 {name=l267 lab=dstep3}
C {lab_pin.sym} 220 1230 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l269 lab=vss}
T {as in level shifter 0} 260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=Mih3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l270 lab=db3}
C {lab_pin.sym} 180 1100 0 0 {name=l271 lab=dstep3}
C {lab_pin.sym} 220 1070 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 220 1100 0 1 {name=l273 lab=vdd}
T {as in level shifter 0} 260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1320 0 0 {name=Mpa3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l274 lab=a3}
C {lab_pin.sym} 180 1320 0 0 {name=l275 lab=dstep3}
C {lab_pin.sym} 220 1350 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 220 1320 0 1 {name=l277 lab=vss}
T {as in level shifter 0} 260 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1420 0 0 {name=Mpb3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l278 lab=ab3}
C {lab_pin.sym} 180 1420 0 0 {name=l279 lab=db3}
C {lab_pin.sym} 220 1450 0 1 {name=l280 lab=vss}
C {lab_pin.sym} 220 1420 0 1 {name=l281 lab=vss}
T {as in level shifter 0} 260 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1540 0 0 {name=Mla3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l282 lab=a3}
C {lab_pin.sym} 180 1540 0 0 {name=l283 lab=ab3}
C {lab_pin.sym} 220 1510 0 1 {name=l284 lab=vgr}
C {lab_pin.sym} 220 1540 0 1 {name=l285 lab=vgr}
T {as in level shifter 0} 260 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1640 0 0 {name=Mlb3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l286 lab=ab3}
C {lab_pin.sym} 180 1640 0 0 {name=l287 lab=a3}
C {lab_pin.sym} 220 1610 0 1 {name=l288 lab=vgr}
C {lab_pin.sym} 220 1640 0 1 {name=l289 lab=vgr}
T {as in level shifter 0} 260 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1760 0 0 {name=Mop3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l290 lab=g3}
C {lab_pin.sym} 180 1760 0 0 {name=l291 lab=a3}
C {lab_pin.sym} 220 1730 0 1 {name=l292 lab=vgr}
C {lab_pin.sym} 220 1760 0 1 {name=l293 lab=vgr}
T {as in level shifter 0} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1860 0 0 {name=Mon3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l294 lab=g3}
C {lab_pin.sym} 180 1860 0 0 {name=l295 lab=a3}
C {lab_pin.sym} 220 1890 0 1 {name=l296 lab=vss}
C {lab_pin.sym} 220 1860 0 1 {name=l297 lab=vss}
T {as in level shifter 0} 260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=Mil4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l298 lab=db4}
C {lab_pin.sym} 480 1200 0 0 {name=l299 lab=dstep4}
C {lab_pin.sym} 520 1230 0 1 {name=l300 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l301 lab=vss}
T {as in level shifter 0} 560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=Mih4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l302 lab=db4}
C {lab_pin.sym} 480 1100 0 0 {name=l303 lab=dstep4}
C {lab_pin.sym} 520 1070 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 520 1100 0 1 {name=l305 lab=vdd}
T {as in level shifter 0} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1320 0 0 {name=Mpa4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l306 lab=a4}
C {lab_pin.sym} 480 1320 0 0 {name=l307 lab=dstep4}
C {lab_pin.sym} 520 1350 0 1 {name=l308 lab=vss}
C {lab_pin.sym} 520 1320 0 1 {name=l309 lab=vss}
T {as in level shifter 0} 560 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1420 0 0 {name=Mpb4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1390 0 1 {name=l310 lab=ab4}
C {lab_pin.sym} 480 1420 0 0 {name=l311 lab=db4}
C {lab_pin.sym} 520 1450 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 520 1420 0 1 {name=l313 lab=vss}
T {as in level shifter 0} 560 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1540 0 0 {name=Mla4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l314 lab=a4}
C {lab_pin.sym} 480 1540 0 0 {name=l315 lab=ab4}
C {lab_pin.sym} 520 1510 0 1 {name=l316 lab=vgr}
C {lab_pin.sym} 520 1540 0 1 {name=l317 lab=vgr}
T {as in level shifter 0} 560 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1640 0 0 {name=Mlb4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l318 lab=ab4}
C {lab_pin.sym} 480 1640 0 0 {name=l319 lab=a4}
C {lab_pin.sym} 520 1610 0 1 {name=l320 lab=vgr}
C {lab_pin.sym} 520 1640 0 1 {name=l321 lab=vgr}
T {as in level shifter 0} 560 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1760 0 0 {name=Mop4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l322 lab=g4}
C {lab_pin.sym} 480 1760 0 0 {name=l323 lab=a4}
C {lab_pin.sym} 520 1730 0 1 {name=l324 lab=vgr}
C {lab_pin.sym} 520 1760 0 1 {name=l325 lab=vgr}
T {as in level shifter 0} 560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1860 0 0 {name=Mon4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1830 0 1 {name=l326 lab=g4}
C {lab_pin.sym} 480 1860 0 0 {name=l327 lab=a4}
C {lab_pin.sym} 520 1890 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 520 1860 0 1 {name=l329 lab=vss}
T {as in level shifter 0} 560 1840 0 0 0.2 0.2 {}
