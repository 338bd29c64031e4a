v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vmbias: the vector modulator's references from the ivm current (92 uA pulled from its PMOS diode by bias).} -1600 -1400 0 0 0.25 0.25 {}
T {sic_en low: ivm stops, the PMOS mirror gate goes to vdd, vbnf and vbnh go to vss and vcm falls: every VM device off.} -1600 -1440 0 0 0.25 0.25 {}
C {ipin.sym} -1600 -800 0 0 {name=pp0 lab=ivm}
C {ipin.sym} -1600 -770 0 0 {name=pp1 lab=sic_en}
C {opin.sym} -1600 -740 0 0 {name=pp2 lab=vbnf}
C {opin.sym} -1600 -710 0 0 {name=pp3 lab=vbnh}
C {opin.sym} -1600 -680 0 0 {name=pp4 lab=vcm}
C {iopin.sym} -1600 -650 0 0 {name=pp5 lab=vdd}
C {iopin.sym} -1600 -620 0 0 {name=pp6 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPM l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -270 0 1 {name=l27 lab=ivm}
C {lab_pin.sym} -620 -300 0 0 {name=l28 lab=ivm}
C {lab_pin.sym} -580 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=l30 lab=vdd}
T {MPM: PMOS mirror diode for ivm (92 uA); L=2u halves the mirror error from the outputs' Vsd, which follows vdd (0.55-0.94 V against 0.6-0.7 V here); wide (|Vov| ~0.1 V) for MPC's room under vcm} -540 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -300 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -730 -270 0 1 {name=l84 lab=ivm}
C {lab_pin.sym} -770 -300 0 0 {name=l85 lab=sic_en}
C {lab_pin.sym} -730 -330 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} -730 -300 0 1 {name=l87 lab=vdd}
T {MDP: pulls the PMOS mirror gate to vdd when disabled: every PMOS mirror off, in place of the series switches} -690 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPF l=2u w=48.9u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l31 lab=vbnf}
C {lab_pin.sym} -320 -300 0 0 {name=l32 lab=ivm}
C {lab_pin.sym} -280 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l34 lab=vdd}
T {MPF: 1.019 x MPM: ~94 uA, the unit's full sink current; no series switch, which took up to 0.29 V of its Vsd at ss_cold} -240 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MRF l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l39 lab=vbnf}
C {lab_pin.sym} -320 -100 0 0 {name=l40 lab=vcm}
C {lab_pin.sym} -280 -70 0 1 {name=l41 lab=nfs}
C {lab_pin.sym} -280 -100 0 1 {name=l42 lab=vss}
T {MRF: replica pair device of vm_unit (6u/0.13u ng=2) at vcm: puts the replica tail at the array's Vds} -240 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MTF l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l43 lab=nfs}
C {lab_pin.sym} -320 0 0 0 {name=l44 lab=vbnf}
C {lab_pin.sym} -280 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l46 lab=vss}
T {MTF: replica tail of vm_unit (8u/0.5u ng=2); its gate voltage is vbnf} -240 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MDF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 1 {name=l47 lab=vbnf}
C {lab_pin.sym} -170 0 0 0 {name=l48 lab=sic_enb}
C {lab_pin.sym} -130 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -130 0 0 1 {name=l50 lab=vss}
T {MDF: pulls vbnf to vss when the canceller is disabled: every VM tail off} -90 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPH l=2u w=24.45u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l51 lab=vbnh}
C {lab_pin.sym} -20 -300 0 0 {name=l52 lab=ivm}
C {lab_pin.sym} 20 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l54 lab=vdd}
T {MPH: half of MPF: ~47 uA, half the unit current} 60 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MRH l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l59 lab=vbnh}
C {lab_pin.sym} -20 -100 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 20 -70 0 1 {name=l61 lab=nhs}
C {lab_pin.sym} 20 -100 0 1 {name=l62 lab=vss}
T {MRH: replica pair device at vcm} 60 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTH l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPC l=2u w=49.44u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 280 -300 0 0 {name=l72 lab=ivm}
C {lab_pin.sym} 320 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l74 lab=vdd}
T {MPC: ~95 uA into the vcm stack} 360 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNC l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 280 -100 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 320 -70 0 1 {name=l77 lab=ncm}
C {lab_pin.sym} 320 -100 0 1 {name=l78 lab=vss}
T {MNC: diode-connected pair replica: vcm tracks the pairs' Vgs (Vth corners)} 360 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MCM l=0.5u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l79 lab=ncm}
C {lab_pin.sym} 280 50 0 0 {name=l79g lab=ncm}
C {lab_pin.sym} 320 80 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l80b lab=vss}
T {MCM: diode 48u/0.5u under the pair replica, about 0.33 V at tt: the tails' Vds. A diode, not an rppd, so that
vcm follows the MOS corner as out's common mode does; an rppd moved it with the resistor corner (pair in triode at ff MOS, slow R).
20u to 32u to 48u each moved about 16-20 mV of the stack from the tail to the pair; 48u keeps the pair 50 mV at code 0 at ff_slowpass} 330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 -100 0 0 {name=CVCM model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 450 -70 0 1 {name=l82 lab=vss}
T {CVCM: 0.9 pF: vcm holds the VM gate bias resistors} 480 -110 0 0 0.15 0.15 {}
