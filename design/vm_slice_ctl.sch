v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm_slice_ctl: per slice and axis, chooses each pair's tail-gate net (static CMOS on vdd).
sgn=0: straight pair (ts) carries the slice, sgn=1: crossed pair (tc).
mag=1: the sign's pair at vbnf, the other pulled to vss; mag=0: both at vbnh (no net current, same DC into out, R3).} -900 -760 0 0 0.25 0.25 {}
T {Logic: NMOS 0.5u/0.13u, PMOS 1u/0.13u (minimum-size static gates: the pins are static)} -900 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=p1 lab=mag}
C {lab_pin.sym} -580 -230 0 1 {name=p2 lab=magb}
C {lab_pin.sym} -580 -170 0 1 {name=p3 lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=p5 lab=mag}
C {lab_pin.sym} -580 -270 0 1 {name=p6 lab=magb}
C {lab_pin.sym} -580 -330 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -580 -300 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=p9 lab=sgn}
C {lab_pin.sym} -380 -230 0 1 {name=p10 lab=sgnb}
C {lab_pin.sym} -380 -170 0 1 {name=p11 lab=vss}
C {lab_pin.sym} -380 -200 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=p13 lab=sgn}
C {lab_pin.sym} -380 -270 0 1 {name=p14 lab=sgnb}
C {lab_pin.sym} -380 -330 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} -380 -300 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=p17 lab=magb}
C {lab_pin.sym} -180 -230 0 1 {name=p18 lab=fs}
C {lab_pin.sym} -180 -170 0 1 {name=p19 lab=vss}
C {lab_pin.sym} -180 -200 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=p21 lab=sgn}
C {lab_pin.sym} -80 -230 0 1 {name=p22 lab=fs}
C {lab_pin.sym} -80 -170 0 1 {name=p23 lab=vss}
C {lab_pin.sym} -80 -200 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=p25 lab=magb}
C {lab_pin.sym} -180 -370 0 1 {name=p26 lab=n1}
C {lab_pin.sym} -180 -430 0 1 {name=p27 lab=vdd}
C {lab_pin.sym} -180 -400 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=p29 lab=sgn}
C {lab_pin.sym} -180 -270 0 1 {name=p30 lab=fs}
C {lab_pin.sym} -180 -330 0 1 {name=p31 lab=n1}
C {lab_pin.sym} -180 -300 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p33 lab=magb}
C {lab_pin.sym} 20 -230 0 1 {name=p34 lab=fc}
C {lab_pin.sym} 20 -170 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=p37 lab=sgnb}
C {lab_pin.sym} 120 -230 0 1 {name=p38 lab=fc}
C {lab_pin.sym} 120 -170 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=p41 lab=magb}
C {lab_pin.sym} 20 -370 0 1 {name=p42 lab=n2}
C {lab_pin.sym} 20 -430 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=p45 lab=sgnb}
C {lab_pin.sym} 20 -270 0 1 {name=p46 lab=fc}
C {lab_pin.sym} 20 -330 0 1 {name=p47 lab=n2}
C {lab_pin.sym} 20 -300 0 1 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=p49 lab=fs}
C {lab_pin.sym} 320 -230 0 1 {name=p50 lab=fsb}
C {lab_pin.sym} 320 -170 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=p53 lab=fs}
C {lab_pin.sym} 320 -270 0 1 {name=p54 lab=fsb}
C {lab_pin.sym} 320 -330 0 1 {name=p55 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=p57 lab=fc}
C {lab_pin.sym} 520 -230 0 1 {name=p58 lab=fcb}
C {lab_pin.sym} 520 -170 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=p61 lab=fc}
C {lab_pin.sym} 520 -270 0 1 {name=p62 lab=fcb}
C {lab_pin.sym} 520 -330 0 1 {name=p63 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=p64 lab=vdd}
T {Transmission gates: NMOS 1u/0.13u, PMOS 2u/0.13u, pull-downs 1u/0.13u: static nodes,
only leakage and the tail gates' charge (~5 pF on slice 32) pass; a few kohm on is enough} -600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=p65 lab=fs}
C {lab_pin.sym} -580 70 0 1 {name=p66 lab=ts}
C {lab_pin.sym} -580 130 0 1 {name=p67 lab=vbnf}
C {lab_pin.sym} -580 100 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 100 0 0 {name=p69 lab=fsb}
C {lab_pin.sym} -480 130 0 1 {name=p70 lab=ts}
C {lab_pin.sym} -480 70 0 1 {name=p71 lab=vbnf}
C {lab_pin.sym} -480 100 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=p73 lab=magb}
C {lab_pin.sym} -280 70 0 1 {name=p74 lab=ts}
C {lab_pin.sym} -280 130 0 1 {name=p75 lab=vbnh}
C {lab_pin.sym} -280 100 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=p77 lab=mag}
C {lab_pin.sym} -180 130 0 1 {name=p78 lab=ts}
C {lab_pin.sym} -180 70 0 1 {name=p79 lab=vbnh}
C {lab_pin.sym} -180 100 0 1 {name=p80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=p81 lab=fc}
C {lab_pin.sym} 20 70 0 1 {name=p82 lab=ts}
C {lab_pin.sym} 20 130 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=p85 lab=fc}
C {lab_pin.sym} 220 70 0 1 {name=p86 lab=tc}
C {lab_pin.sym} 220 130 0 1 {name=p87 lab=vbnf}
C {lab_pin.sym} 220 100 0 1 {name=p88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=p89 lab=fcb}
C {lab_pin.sym} 320 130 0 1 {name=p90 lab=tc}
C {lab_pin.sym} 320 70 0 1 {name=p91 lab=vbnf}
C {lab_pin.sym} 320 100 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=p93 lab=magb}
C {lab_pin.sym} 520 70 0 1 {name=p94 lab=tc}
C {lab_pin.sym} 520 130 0 1 {name=p95 lab=vbnh}
C {lab_pin.sym} 520 100 0 1 {name=p96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=p97 lab=mag}
C {lab_pin.sym} 620 130 0 1 {name=p98 lab=tc}
C {lab_pin.sym} 620 70 0 1 {name=p99 lab=vbnh}
C {lab_pin.sym} 620 100 0 1 {name=p100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=p101 lab=fs}
C {lab_pin.sym} 820 70 0 1 {name=p102 lab=tc}
C {lab_pin.sym} 820 130 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=p104 lab=vss}
C {ipin.sym} -900 -650 0 0 {name=p105 lab=mag}
C {ipin.sym} -900 -620 0 0 {name=p106 lab=sgn}
C {ipin.sym} -900 -590 0 0 {name=p107 lab=vbnf}
C {ipin.sym} -900 -560 0 0 {name=p108 lab=vbnh}
C {opin.sym} -900 -530 0 0 {name=p109 lab=ts}
C {opin.sym} -900 -500 0 0 {name=p110 lab=tc}
C {iopin.sym} -900 -470 0 0 {name=p111 lab=vdd}
C {iopin.sym} -900 -440 0 0 {name=p112 lab=vss}
