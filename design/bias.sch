v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: G_m reference of the LNA (a constant-gm loop on replicas of the LNA half against an rppd), ivm for the canceller's tail and the hv sink reference vbh from ibias, vbx and vgr from vddh alone (bias_hv).} -1600 -1400 0 0 0.25 0.25 {}
T {Loop: branch 1 = MRP over MRN (the LNA half at 1/40), branch 2 = M2P (K=6) over RS, on M2N; the OTA (MPA, MPB, MLA, MLB, MTA) sets vbp so that vg2 = vgn, i.e. equal currents, i.e. Vsg1 = Vsg2 + I RS: gm(LNA PMOS) = 40 x ~0.9/RS.} -1600 -1440 0 0 0.25 0.25 {}
T {G_m then follows 1/R of the rppd (+-10 % at the corners) instead of mobility; the NMOS half's gm follows at the same current. Start-up: MSUP, MSUN, MSU. Bench: benches/blocks/lna_corners.sp (run by lna_corners.py).} -1600 -1480 0 0 0.25 0.25 {}
T {sic_en low: ivm off and vbh to vss (hv sinks off); vbp, vbx, vgr stay (the LNA keeps working).} -1600 -1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 0 0 0 {name=MN0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -30 0 1 {name=l1 lab=n0}
C {lab_pin.sym} -1220 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -1180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1180 0 0 1 {name=l4 lab=vss}
T {MN0: input diode for the 100 uA ibias (pin); L=1u for mirror accuracy. ibias serves the OTA tail (loop gain, not G_m), the hv sink reference and ivm} -1140 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -100 0 0 {name=MIS0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -130 0 1 {name=l1c lab=ibias}
C {lab_pin.sym} -1220 -100 0 0 {name=l2c lab=vdd}
C {lab_pin.sym} -1180 -70 0 1 {name=l3c lab=n0}
C {lab_pin.sym} -1180 -100 0 1 {name=l4c lab=vss}
T {MIS0: cascode of the input diode at the density of MIS (5u at 100 uA, 4.6u at 92 uA), so that MN0 and MIN see the same Vds and ivm holds its ratio at vdd 1.08 V} -1140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -300 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -270 0 1 {name=l5 lab=sic_enb}
C {lab_pin.sym} -1220 -300 0 0 {name=l6 lab=sic_en}
C {lab_pin.sym} -1180 -330 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -1180 -300 0 1 {name=l8 lab=vdd}
T {MPI: enable inverter, minimum size: static pin} -1140 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 1 {name=l9 lab=sic_enb}
C {lab_pin.sym} -1220 -200 0 0 {name=l10 lab=sic_en}
C {lab_pin.sym} -1180 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -1180 -200 0 1 {name=l12 lab=vss}
T {MNI: enable inverter, minimum size} -1140 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNH0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l99 lab=nh2}
C {lab_pin.sym} 980 0 0 0 {name=l100 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l101 lab=nh3}
C {lab_pin.sym} 1020 0 0 1 {name=l102 lab=vss}
T {MNH0: copy of MN0 for the hv sink reference; about 86 uA at tt, its drain sitting below MN0's} 1060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSH0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l103 lab=nh3}
C {lab_pin.sym} 980 100 0 0 {name=l104 lab=sic_en}
C {lab_pin.sym} 1020 130 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l106 lab=vss}
T {MSH0: enable switch of the hv reference branch} 1060 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MHC l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l107 lab=nh4}
C {lab_pin.sym} 980 -100 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l109 lab=nh2}
C {lab_pin.sym} 1020 -100 0 1 {name=l110 lab=vss}
T {MHC: hv cascode, gate at vdd: keeps MNH0's drain below vdd (lv rating) under the vddh diode; 16u wide so that its Vgs leaves MNH0 saturated (2u gave 0.13 V and 69 uA at tt)} 1060 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MHP1 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l111 lab=nh4}
C {lab_pin.sym} 980 -300 0 0 {name=l112 lab=nh4}
C {lab_pin.sym} 1020 -330 0 1 {name=l113 lab=vddh}
C {lab_pin.sym} 1020 -300 0 1 {name=l114 lab=vddh}
T {MHP1: hv PMOS mirror diode in the vddh domain} 1060 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MHP2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l115 lab=vbh}
C {lab_pin.sym} 1180 -300 0 0 {name=l116 lab=nh4}
C {lab_pin.sym} 1220 -330 0 1 {name=l117 lab=vddh}
C {lab_pin.sym} 1220 -300 0 1 {name=l118 lab=vddh}
T {MHP2: hv PMOS mirror output: 100 uA into the sink replica} 1260 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MHN l=0.5u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l119 lab=vbh}
C {lab_pin.sym} 1180 -100 0 0 {name=l120 lab=vbh}
C {lab_pin.sym} 1220 -70 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l122 lab=vss}
T {MHN: diode, 1:17 replica of the hvbuf sink (17 x 12u/0.5u ng=2): about 1.5 mA per side} 1260 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -100 0 0 {name=MHD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -130 0 1 {name=l123 lab=vbh}
C {lab_pin.sym} 1330 -100 0 0 {name=l124 lab=sic_enb}
C {lab_pin.sym} 1370 -70 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1370 -100 0 1 {name=l126 lab=vss}
T {MHD: pulls vbh to vss when disabled: the hv sinks off} 1410 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1350 50 0 0 {name=CVBH model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 20 0 1 {name=l127 lab=vbh}
C {lab_pin.sym} 1350 80 0 1 {name=l128 lab=vss}
T {CVBH: 0.9 pF: keeps the sink gates quiet} 1380 40 0 0 0.15 0.15 {}
C {bias_hv.sym} 1000 300 0 0 {name=xbhv}
C {lab_pin.sym} 1119.5 300 0 1 {name=l129 lab=vbx}
C {lab_pin.sym} 1119.5 319.5 0 1 {name=l130 lab=vgr}
C {lab_pin.sym} 1119.5 339.5 0 1 {name=l131 lab=vddh}
C {lab_pin.sym} 1119.5 359.5 0 1 {name=l132 lab=vss}
T {xbhv: vbx (replica follower) and vgr (hv gate rail) from vddh alone: present whatever sic_en and ibias do} 1080 280 0 0 0.15 0.15 {}
C {ipin.sym} -1600 -800 0 0 {name=pp0 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MRP l=0.35u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} -920 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -880 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -880 -300 0 1 {name=l4 lab=vdd}
T {MRP: replica of one finger of the LNA PMOS (40 x 7u/0.35u): branch 1 is the LNA half at 1/40 (gate vbp, drain on the NMOS replica diode, as out sits on the LNA NMOS gate)} -860 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=MRN l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l5 lab=vgn}
C {lab_pin.sym} -920 0 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} -880 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -880 0 0 1 {name=l8 lab=vss}
T {MRN: 1/40 of the LNA NMOS (72u/0.13u), diode-connected as the LNA NMOS is at DC through Rf; vgn tracks out DC} -860 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -600 -450 0 0 {name=RS w=0.5u l=5.6u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -600 -480 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -600 -420 0 1 {name=l10 lab=ns}
T {RS: rppd 0.5u x 5.6u (~2.7 kohm at tt): Vsg(MRP) = Vsg(M2P) + I RS sets gm(MRP) RS ~ 0.9, so the LNA PMOS gm is 40/RS: G_m tracks 1/R, not mobility} -570 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M2P l=0.35u w=42u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l11 lab=vg2}
C {lab_pin.sym} -620 -300 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} -580 -330 0 1 {name=l13 lab=ns}
C {lab_pin.sym} -580 -300 0 1 {name=l14 lab=vdd}
T {M2P: K = 6 fingers of MRP over RS; K=6 keeps I RS ~ 0.13 V (offsets of a few mV matter little) and gave the flattest i_N of K = 2..8} -560 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M2N l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l15 lab=vg2}
C {lab_pin.sym} -620 0 0 0 {name=l16 lab=vg2}
C {lab_pin.sym} -580 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l18 lab=vss}
T {M2N: as MRN: vg2 = vgn exactly when the two branch currents are equal, with both PMOS at the same Vsd} -560 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -450 0 0 {name=CVBP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -300 -420 0 1 {name=l20 lab=vbp}
T {CVBP: 0.9 pF, vbp to vdd: dominant pole of the loop at the OTA output and RF quiet for the LNA gates (behind 20 kohm)} -270 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=nt}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
T {MTA: OTA tail, 0.2 x MN0: 20 uA from ibias (sets the OTA loop gain only)} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MPA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=oa}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=vgn}
C {lab_pin.sym} 20 -120 0 1 {name=l27 lab=nt}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vss}
T {MPA: OTA input (vgn), diode side of the load; 4u/0.5u in weak inversion: gm/I high, L=0.5u for gain} 40 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=vg2}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=vss}
T {MPB: OTA input (vg2), output side: vg2 below vgn (too much current) raises vbp} 340 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MLA l=0.35u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l33 lab=oa}
C {lab_pin.sym} -20 -350 0 0 {name=l34 lab=oa}
C {lab_pin.sym} 20 -380 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l36 lab=vdd}
T {MLA: OTA load diode at the replica PMOS current density (10 uA in 1.2u vs ~46 uA in 7u, same L): oa sits at vbp, so no systematic offset} 40 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=MLB l=0.35u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -320 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 280 -350 0 0 {name=l38 lab=oa}
C {lab_pin.sym} 320 -380 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 320 -350 0 1 {name=l40 lab=vdd}
T {MLB: OTA load, output vbp} 340 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MSUP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -320 0 1 {name=l41 lab=su}
C {lab_pin.sym} 580 -350 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 -380 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -350 0 1 {name=l44 lab=vdd}
T {MSUP: start-up pull-up, always on, ~1 uA (0.5u/10u)} 640 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MSUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l45 lab=su}
C {lab_pin.sym} 580 -150 0 0 {name=l46 lab=vgn}
C {lab_pin.sym} 620 -120 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l48 lab=vss}
T {MSUN: start-up detector: once the replica conducts (vgn ~0.6 V) it holds su at vss, far stronger than MSUP} 640 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 580 50 0 0 {name=l50 lab=su}
C {lab_pin.sym} 620 80 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 50 0 1 {name=l52 lab=vss}
T {MSU: start-up kick: with vgn at vss (no current) su is high and MSU pulls vbp down; off (su ~ 0) in operation} 640 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MIN l=1u w=9.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l53 lab=ni}
C {lab_pin.sym} 880 100 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 920 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l56 lab=vss}
T {MIN: 0.92 x MN0 at ibias: 92 uA pulled from the VM references' PMOS diode (ivm). The G_m loop holds i_N within 10 % while its own current spreads 128-214 uA, so the VM tail follows i_N better from the fixed ibias; one mirror stage, so that Vds errors at vdd 1.08 V do not add up} 940 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MIS l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l57 lab=ivm}
C {lab_pin.sym} 880 -100 0 0 {name=l58 lab=sic_en}
C {lab_pin.sym} 920 -70 0 1 {name=l59 lab=ni}
C {lab_pin.sym} 920 -100 0 1 {name=l60 lab=vss}
T {MIS: enable switch in cascode position (gate sic_en): cuts ivm when sic_en is low; its source holds MIN's drain where MIS0 holds MN0's} 940 -120 0 0 0.15 0.15 {}
C {ipin.sym} -1600 -770 0 0 {name=pp1 lab=sic_en}
C {opin.sym} -1600 -740 0 0 {name=pp2 lab=vbp}
C {opin.sym} -1600 -710 0 0 {name=pp3 lab=ivm}
C {opin.sym} -1600 -680 0 0 {name=pp4 lab=vbh}
C {opin.sym} -1600 -650 0 0 {name=pp5 lab=vbx}
C {opin.sym} -1600 -620 0 0 {name=pp6 lab=vgr}
C {iopin.sym} -1600 -590 0 0 {name=pp7 lab=vdd}
C {iopin.sym} -1600 -560 0 0 {name=pp8 lab=vddh}
C {iopin.sym} -1600 -530 0 0 {name=pp9 lab=vss}
