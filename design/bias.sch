v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 0 0 0 {name=MN0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -1220 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -1180 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -1180 0 0 1 {name=l4 lab=vss}
T {MN0: input diode for the 100 uA bias current (pin); L=1u for mirror accuracy, Vgs ~0.5 V} -1140 -20 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=MNA l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -920 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} -880 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -880 0 0 1 {name=l16 lab=vss}
T {MNA: 0.9 x MN0: 90 uA sunk from the vbp diode} -840 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -300 0 0 {name=MPA l=0.35u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} -920 -300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} -880 -330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -880 -300 0 1 {name=l20 lab=vdd}
T {MPA: diode, one finger of the LNA PMOS (40 x 7u/0.35u): 40 x 90 uA = 3.6 mA per side} -840 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -750 -300 0 0 {name=CVBP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -750 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -750 -270 0 1 {name=l22 lab=vbp}
T {CVBP: 0.9 pF: keeps vbp quiet at RF (the LNA gates also sit behind 20 kohm)} -720 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MNM l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l23 lab=pm}
C {lab_pin.sym} -620 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} -580 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l26 lab=vss}
T {MNM: copy of MN0: 100 uA into the PMOS mirror diode} -540 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPM l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l27 lab=pm}
C {lab_pin.sym} -620 -300 0 0 {name=l28 lab=pm}
C {lab_pin.sym} -580 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=l30 lab=vdd}
T {MPM: PMOS mirror diode, L=1u for accuracy, |Vov| ~0.2 V} -540 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPF l=1u w=8.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l31 lab=nf1}
C {lab_pin.sym} -320 -300 0 0 {name=l32 lab=pm}
C {lab_pin.sym} -280 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l34 lab=vdd}
T {MPF: 1.03 x MPM: 103 uA, the unit's full sink current} -240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MSF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -170 0 1 {name=l35 lab=vbnf}
C {lab_pin.sym} -320 -200 0 0 {name=l36 lab=sic_enb}
C {lab_pin.sym} -280 -230 0 1 {name=l37 lab=nf1}
C {lab_pin.sym} -280 -200 0 1 {name=l38 lab=vdd}
T {MSF: enable switch of the vbnf reference (series in the reference branch, never in a VM tail)} -240 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MRF l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l39 lab=vbnf}
C {lab_pin.sym} -320 -100 0 0 {name=l40 lab=vcm}
C {lab_pin.sym} -280 -70 0 1 {name=l41 lab=nfs}
C {lab_pin.sym} -280 -100 0 1 {name=l42 lab=vss}
T {MRF: replica pair device of vm_unit (6u/0.13u ng=2) at vcm: puts the replica tail at the array's Vds} -240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MTF l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l43 lab=nfs}
C {lab_pin.sym} -320 0 0 0 {name=l44 lab=vbnf}
C {lab_pin.sym} -280 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l46 lab=vss}
T {MTF: replica tail of vm_unit (16u/0.5u ng=4); its gate voltage is vbnf} -240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MDF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 1 {name=l47 lab=vbnf}
C {lab_pin.sym} -170 0 0 0 {name=l48 lab=sic_enb}
C {lab_pin.sym} -130 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -130 0 0 1 {name=l50 lab=vss}
T {MDF: pulls vbnf to vss when the canceller is disabled: every VM tail off} -90 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPH l=1u w=4.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l51 lab=nh1}
C {lab_pin.sym} -20 -300 0 0 {name=l52 lab=pm}
C {lab_pin.sym} 20 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l54 lab=vdd}
T {MPH: 0.515 x MPM: 51.5 uA, half the unit current} 60 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MSH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l55 lab=vbnh}
C {lab_pin.sym} -20 -200 0 0 {name=l56 lab=sic_enb}
C {lab_pin.sym} 20 -230 0 1 {name=l57 lab=nh1}
C {lab_pin.sym} 20 -200 0 1 {name=l58 lab=vdd}
T {MSH: enable switch of the vbnh reference} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRH l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l59 lab=vbnh}
C {lab_pin.sym} -20 -100 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 20 -70 0 1 {name=l61 lab=nhs}
C {lab_pin.sym} 20 -100 0 1 {name=l62 lab=vss}
T {MRH: replica pair device at vcm} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTH l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l63 lab=nhs}
C {lab_pin.sym} -20 0 0 0 {name=l64 lab=vbnh}
C {lab_pin.sym} 20 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l66 lab=vss}
T {MTH: replica tail at half current; its gate voltage is vbnh} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MDH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l67 lab=vbnh}
C {lab_pin.sym} 130 0 0 0 {name=l68 lab=sic_enb}
C {lab_pin.sym} 170 30 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 170 0 0 1 {name=l70 lab=vss}
T {MDH: pulls vbnh to vss when disabled} 210 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPC l=1u w=8.24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 280 -300 0 0 {name=l72 lab=pm}
C {lab_pin.sym} 320 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l74 lab=vdd}
T {MPC: 103 uA into the vcm stack} 360 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNC l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 280 -100 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 320 -70 0 1 {name=l77 lab=ncm}
C {lab_pin.sym} 320 -100 0 1 {name=l78 lab=vss}
T {MNC: diode-connected pair replica: vcm tracks the pairs' Vgs (Vth corners)} 360 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 50 0 0 {name=RCM w=0.5u l=5.2u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 300 20 0 1 {name=l79 lab=ncm}
C {lab_pin.sym} 300 80 0 1 {name=l80 lab=vss}
T {RCM: rppd ~2.6 kohm: 0.27 V under the pair replica = the tails' Vds at the unit current (stack, R2)} 330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CVCM model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 450 -70 0 1 {name=l82 lab=vss}
T {CVCM: 0.9 pF: vcm holds the VM gate bias resistors} 480 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l83 lab=vbf}
C {lab_pin.sym} 580 0 0 0 {name=l84 lab=vbnf}
C {lab_pin.sym} 620 30 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l86 lab=vss}
T {MNB1: tail replica at vbnf: 103 uA; two give 206 uA, 1/64 of the 13.2 mA the VM draws per side} 660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MNB2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l87 lab=vbf}
C {lab_pin.sym} 730 0 0 0 {name=l88 lab=vbnf}
C {lab_pin.sym} 770 30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l90 lab=vss}
T {MNB2: second tail replica} 810 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPB l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l91 lab=vbf}
C {lab_pin.sym} 580 -300 0 0 {name=l92 lab=vbf}
C {lab_pin.sym} 620 -330 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l94 lab=vdd}
T {MPB: feed diode, 3 fingers of the LNA feed (192 x 10u/1u): 64 x 206 uA = 13.2 mA per side} 660 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -270 0 1 {name=l95 lab=vbf}
C {lab_pin.sym} 730 -300 0 0 {name=l96 lab=sic_en}
C {lab_pin.sym} 770 -330 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 770 -300 0 1 {name=l98 lab=vdd}
T {MPU: pulls vbf to vdd when disabled: the feed off with the VM tails} 810 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNH0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l99 lab=nh2}
C {lab_pin.sym} 980 0 0 0 {name=l100 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l101 lab=nh3}
C {lab_pin.sym} 1020 0 0 1 {name=l102 lab=vss}
T {MNH0: copy of MN0: 100 uA for the hv sink reference} 1060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MSH0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l103 lab=nh3}
C {lab_pin.sym} 980 100 0 0 {name=l104 lab=sic_en}
C {lab_pin.sym} 1020 130 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l106 lab=vss}
T {MSH0: enable switch of the hv reference branch} 1060 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MHC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l107 lab=nh4}
C {lab_pin.sym} 980 -100 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l109 lab=nh2}
C {lab_pin.sym} 1020 -100 0 1 {name=l110 lab=vss}
T {MHC: hv cascode, gate at vdd: keeps MNH0's drain below vdd (lv rating) under the vddh diode} 1060 -120 0 0 0.15 0.15 {}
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
T {MHN: diode, 1:20 replica of the hvbuf sink (20 x 12u/0.5u ng=2): 2 mA per side} 1260 -120 0 0 0.15 0.15 {}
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
C {ipin.sym} -1600 -770 0 0 {name=pp1 lab=sic_en}
C {opin.sym} -1600 -740 0 0 {name=pp2 lab=vbp}
C {opin.sym} -1600 -710 0 0 {name=pp3 lab=vbf}
C {opin.sym} -1600 -680 0 0 {name=pp4 lab=vbnf}
C {opin.sym} -1600 -650 0 0 {name=pp5 lab=vbnh}
C {opin.sym} -1600 -620 0 0 {name=pp6 lab=vcm}
C {opin.sym} -1600 -590 0 0 {name=pp7 lab=vbh}
C {opin.sym} -1600 -560 0 0 {name=pp8 lab=vbx}
C {opin.sym} -1600 -530 0 0 {name=pp9 lab=vgr}
C {iopin.sym} -1600 -500 0 0 {name=pp10 lab=vdd}
C {iopin.sym} -1600 -470 0 0 {name=pp11 lab=vddh}
C {iopin.sym} -1600 -440 0 0 {name=pp12 lab=vss}
T {bias: references of solsic from the 100 uA ibias pin (lv mirrors) and from vddh alone (bias_hv).} -1600 -1400 0 0 0.25 0.25 {}
T {sic_en low: vbnf, vbnh, vbh to vss and vbf to vdd (VM tails, hv sinks and the VM feed off); vbp, vcm, vbx, vgr stay.} -1600 -1440 0 0 0.25 0.25 {}
T {Every reference is a replica of the device it biases, named beside it.} -1600 -1480 0 0 0.25 0.25 {}
