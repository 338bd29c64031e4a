v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vm: Cartesian vector modulator, sign + 6 bits per axis. Per axis 63 equal vm_unit instances (separate instances, so
mismatch acts per unit) in binary slices of 1, 2, 4, 8, 16, 32 units (mag0 is the 1-unit slice); all slices of an axis share its
gates and out_p/out_n. Each slice's tail-gate nets (ts straight, tc crossed) come from its vm_slice_ctl.
Full code: 63 x 189 uA = 11.9 mA per axis at tt; DC into out is 6 mA per side per axis at every code (R3).} -1200 -1000 0 0 0.3 0.3 {}
T {axis I} -900 -780 0 0 0.4 0.4 {}
C {vm_slice_ctl.sym} -900 -700 0 0 {name=xci0}
C {lab_pin.sym} -960 -820 0 0 {name=p1 lab=i_mag0}
C {lab_pin.sym} -960 -790 0 0 {name=p2 lab=i_sgn}
C {lab_pin.sym} -960 -760 0 0 {name=p3 lab=vbnf}
C {lab_pin.sym} -960 -730 0 0 {name=p4 lab=vbnh}
C {lab_pin.sym} -840 -820 0 1 {name=p5 lab=i_ts0}
C {lab_pin.sym} -840 -790 0 1 {name=p6 lab=i_tc0}
C {lab_pin.sym} -840 -610 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -840 -580 0 1 {name=p8 lab=vss}
C {vm_unit.sym} -500 -700 0 0 {name=xui0}
C {lab_pin.sym} -560 -760 0 0 {name=p9 lab=gi_p}
C {lab_pin.sym} -560 -730 0 0 {name=p10 lab=gi_n}
C {lab_pin.sym} -440 -760 0 1 {name=p11 lab=out_p}
C {lab_pin.sym} -440 -730 0 1 {name=p12 lab=out_n}
C {lab_pin.sym} -560 -670 0 0 {name=p13 lab=i_ts0}
C {lab_pin.sym} -560 -640 0 0 {name=p14 lab=i_tc0}
C {lab_pin.sym} -440 -640 0 1 {name=p15 lab=vss}
T {slice 0: 1 unit (189 uA at full)} -420 -800 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} -900 -280 0 0 {name=xci1}
C {lab_pin.sym} -960 -400 0 0 {name=p16 lab=i_mag1}
C {lab_pin.sym} -960 -370 0 0 {name=p17 lab=i_sgn}
C {lab_pin.sym} -960 -340 0 0 {name=p18 lab=vbnf}
C {lab_pin.sym} -960 -310 0 0 {name=p19 lab=vbnh}
C {lab_pin.sym} -840 -400 0 1 {name=p20 lab=i_ts1}
C {lab_pin.sym} -840 -370 0 1 {name=p21 lab=i_tc1}
C {lab_pin.sym} -840 -190 0 1 {name=p22 lab=vdd}
C {lab_pin.sym} -840 -160 0 1 {name=p23 lab=vss}
C {vm_unit.sym} -500 -280 0 0 {name=xui1[1:0]}
C {lab_pin.sym} -560 -340 0 0 {name=p24 lab=gi_p}
C {lab_pin.sym} -560 -310 0 0 {name=p25 lab=gi_n}
C {lab_pin.sym} -440 -340 0 1 {name=p26 lab=out_p}
C {lab_pin.sym} -440 -310 0 1 {name=p27 lab=out_n}
C {lab_pin.sym} -560 -250 0 0 {name=p28 lab=i_ts1}
C {lab_pin.sym} -560 -220 0 0 {name=p29 lab=i_tc1}
C {lab_pin.sym} -440 -220 0 1 {name=p30 lab=vss}
T {slice 1: 2 units (378 uA at full)} -420 -380 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} -900 140 0 0 {name=xci2}
C {lab_pin.sym} -960 20 0 0 {name=p31 lab=i_mag2}
C {lab_pin.sym} -960 50 0 0 {name=p32 lab=i_sgn}
C {lab_pin.sym} -960 80 0 0 {name=p33 lab=vbnf}
C {lab_pin.sym} -960 110 0 0 {name=p34 lab=vbnh}
C {lab_pin.sym} -840 20 0 1 {name=p35 lab=i_ts2}
C {lab_pin.sym} -840 50 0 1 {name=p36 lab=i_tc2}
C {lab_pin.sym} -840 230 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} -840 260 0 1 {name=p38 lab=vss}
C {vm_unit.sym} -500 140 0 0 {name=xui2[3:0]}
C {lab_pin.sym} -560 80 0 0 {name=p39 lab=gi_p}
C {lab_pin.sym} -560 110 0 0 {name=p40 lab=gi_n}
C {lab_pin.sym} -440 80 0 1 {name=p41 lab=out_p}
C {lab_pin.sym} -440 110 0 1 {name=p42 lab=out_n}
C {lab_pin.sym} -560 170 0 0 {name=p43 lab=i_ts2}
C {lab_pin.sym} -560 200 0 0 {name=p44 lab=i_tc2}
C {lab_pin.sym} -440 200 0 1 {name=p45 lab=vss}
T {slice 2: 4 units (756 uA at full)} -420 40 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} -900 560 0 0 {name=xci3}
C {lab_pin.sym} -960 440 0 0 {name=p46 lab=i_mag3}
C {lab_pin.sym} -960 470 0 0 {name=p47 lab=i_sgn}
C {lab_pin.sym} -960 500 0 0 {name=p48 lab=vbnf}
C {lab_pin.sym} -960 530 0 0 {name=p49 lab=vbnh}
C {lab_pin.sym} -840 440 0 1 {name=p50 lab=i_ts3}
C {lab_pin.sym} -840 470 0 1 {name=p51 lab=i_tc3}
C {lab_pin.sym} -840 650 0 1 {name=p52 lab=vdd}
C {lab_pin.sym} -840 680 0 1 {name=p53 lab=vss}
C {vm_unit.sym} -500 560 0 0 {name=xui3[7:0]}
C {lab_pin.sym} -560 500 0 0 {name=p54 lab=gi_p}
C {lab_pin.sym} -560 530 0 0 {name=p55 lab=gi_n}
C {lab_pin.sym} -440 500 0 1 {name=p56 lab=out_p}
C {lab_pin.sym} -440 530 0 1 {name=p57 lab=out_n}
C {lab_pin.sym} -560 590 0 0 {name=p58 lab=i_ts3}
C {lab_pin.sym} -560 620 0 0 {name=p59 lab=i_tc3}
C {lab_pin.sym} -440 620 0 1 {name=p60 lab=vss}
T {slice 3: 8 units (1512 uA at full)} -420 460 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} -900 980 0 0 {name=xci4}
C {lab_pin.sym} -960 860 0 0 {name=p61 lab=i_mag4}
C {lab_pin.sym} -960 890 0 0 {name=p62 lab=i_sgn}
C {lab_pin.sym} -960 920 0 0 {name=p63 lab=vbnf}
C {lab_pin.sym} -960 950 0 0 {name=p64 lab=vbnh}
C {lab_pin.sym} -840 860 0 1 {name=p65 lab=i_ts4}
C {lab_pin.sym} -840 890 0 1 {name=p66 lab=i_tc4}
C {lab_pin.sym} -840 1070 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} -840 1100 0 1 {name=p68 lab=vss}
C {vm_unit.sym} -500 980 0 0 {name=xui4[15:0]}
C {lab_pin.sym} -560 920 0 0 {name=p69 lab=gi_p}
C {lab_pin.sym} -560 950 0 0 {name=p70 lab=gi_n}
C {lab_pin.sym} -440 920 0 1 {name=p71 lab=out_p}
C {lab_pin.sym} -440 950 0 1 {name=p72 lab=out_n}
C {lab_pin.sym} -560 1010 0 0 {name=p73 lab=i_ts4}
C {lab_pin.sym} -560 1040 0 0 {name=p74 lab=i_tc4}
C {lab_pin.sym} -440 1040 0 1 {name=p75 lab=vss}
T {slice 4: 16 units (3024 uA at full)} -420 880 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} -900 1400 0 0 {name=xci5}
C {lab_pin.sym} -960 1280 0 0 {name=p76 lab=i_mag5}
C {lab_pin.sym} -960 1310 0 0 {name=p77 lab=i_sgn}
C {lab_pin.sym} -960 1340 0 0 {name=p78 lab=vbnf}
C {lab_pin.sym} -960 1370 0 0 {name=p79 lab=vbnh}
C {lab_pin.sym} -840 1280 0 1 {name=p80 lab=i_ts5}
C {lab_pin.sym} -840 1310 0 1 {name=p81 lab=i_tc5}
C {lab_pin.sym} -840 1490 0 1 {name=p82 lab=vdd}
C {lab_pin.sym} -840 1520 0 1 {name=p83 lab=vss}
C {vm_unit.sym} -500 1400 0 0 {name=xui5[31:0]}
C {lab_pin.sym} -560 1340 0 0 {name=p84 lab=gi_p}
C {lab_pin.sym} -560 1370 0 0 {name=p85 lab=gi_n}
C {lab_pin.sym} -440 1340 0 1 {name=p86 lab=out_p}
C {lab_pin.sym} -440 1370 0 1 {name=p87 lab=out_n}
C {lab_pin.sym} -560 1430 0 0 {name=p88 lab=i_ts5}
C {lab_pin.sym} -560 1460 0 0 {name=p89 lab=i_tc5}
C {lab_pin.sym} -440 1460 0 1 {name=p90 lab=vss}
T {slice 5: 32 units (6048 uA at full)} -420 1300 0 0 0.2 0.2 {}
T {axis Q} 700 -780 0 0 0.4 0.4 {}
C {vm_slice_ctl.sym} 700 -700 0 0 {name=xcq0}
C {lab_pin.sym} 640 -820 0 0 {name=p91 lab=q_mag0}
C {lab_pin.sym} 640 -790 0 0 {name=p92 lab=q_sgn}
C {lab_pin.sym} 640 -760 0 0 {name=p93 lab=vbnf}
C {lab_pin.sym} 640 -730 0 0 {name=p94 lab=vbnh}
C {lab_pin.sym} 760 -820 0 1 {name=p95 lab=q_ts0}
C {lab_pin.sym} 760 -790 0 1 {name=p96 lab=q_tc0}
C {lab_pin.sym} 760 -610 0 1 {name=p97 lab=vdd}
C {lab_pin.sym} 760 -580 0 1 {name=p98 lab=vss}
C {vm_unit.sym} 1100 -700 0 0 {name=xuq0}
C {lab_pin.sym} 1040 -760 0 0 {name=p99 lab=gq_p}
C {lab_pin.sym} 1040 -730 0 0 {name=p100 lab=gq_n}
C {lab_pin.sym} 1160 -760 0 1 {name=p101 lab=out_p}
C {lab_pin.sym} 1160 -730 0 1 {name=p102 lab=out_n}
C {lab_pin.sym} 1040 -670 0 0 {name=p103 lab=q_ts0}
C {lab_pin.sym} 1040 -640 0 0 {name=p104 lab=q_tc0}
C {lab_pin.sym} 1160 -640 0 1 {name=p105 lab=vss}
T {slice 0: 1 unit (189 uA at full)} 1180 -800 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} 700 -280 0 0 {name=xcq1}
C {lab_pin.sym} 640 -400 0 0 {name=p106 lab=q_mag1}
C {lab_pin.sym} 640 -370 0 0 {name=p107 lab=q_sgn}
C {lab_pin.sym} 640 -340 0 0 {name=p108 lab=vbnf}
C {lab_pin.sym} 640 -310 0 0 {name=p109 lab=vbnh}
C {lab_pin.sym} 760 -400 0 1 {name=p110 lab=q_ts1}
C {lab_pin.sym} 760 -370 0 1 {name=p111 lab=q_tc1}
C {lab_pin.sym} 760 -190 0 1 {name=p112 lab=vdd}
C {lab_pin.sym} 760 -160 0 1 {name=p113 lab=vss}
C {vm_unit.sym} 1100 -280 0 0 {name=xuq1[1:0]}
C {lab_pin.sym} 1040 -340 0 0 {name=p114 lab=gq_p}
C {lab_pin.sym} 1040 -310 0 0 {name=p115 lab=gq_n}
C {lab_pin.sym} 1160 -340 0 1 {name=p116 lab=out_p}
C {lab_pin.sym} 1160 -310 0 1 {name=p117 lab=out_n}
C {lab_pin.sym} 1040 -250 0 0 {name=p118 lab=q_ts1}
C {lab_pin.sym} 1040 -220 0 0 {name=p119 lab=q_tc1}
C {lab_pin.sym} 1160 -220 0 1 {name=p120 lab=vss}
T {slice 1: 2 units (378 uA at full)} 1180 -380 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} 700 140 0 0 {name=xcq2}
C {lab_pin.sym} 640 20 0 0 {name=p121 lab=q_mag2}
C {lab_pin.sym} 640 50 0 0 {name=p122 lab=q_sgn}
C {lab_pin.sym} 640 80 0 0 {name=p123 lab=vbnf}
C {lab_pin.sym} 640 110 0 0 {name=p124 lab=vbnh}
C {lab_pin.sym} 760 20 0 1 {name=p125 lab=q_ts2}
C {lab_pin.sym} 760 50 0 1 {name=p126 lab=q_tc2}
C {lab_pin.sym} 760 230 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 760 260 0 1 {name=p128 lab=vss}
C {vm_unit.sym} 1100 140 0 0 {name=xuq2[3:0]}
C {lab_pin.sym} 1040 80 0 0 {name=p129 lab=gq_p}
C {lab_pin.sym} 1040 110 0 0 {name=p130 lab=gq_n}
C {lab_pin.sym} 1160 80 0 1 {name=p131 lab=out_p}
C {lab_pin.sym} 1160 110 0 1 {name=p132 lab=out_n}
C {lab_pin.sym} 1040 170 0 0 {name=p133 lab=q_ts2}
C {lab_pin.sym} 1040 200 0 0 {name=p134 lab=q_tc2}
C {lab_pin.sym} 1160 200 0 1 {name=p135 lab=vss}
T {slice 2: 4 units (756 uA at full)} 1180 40 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} 700 560 0 0 {name=xcq3}
C {lab_pin.sym} 640 440 0 0 {name=p136 lab=q_mag3}
C {lab_pin.sym} 640 470 0 0 {name=p137 lab=q_sgn}
C {lab_pin.sym} 640 500 0 0 {name=p138 lab=vbnf}
C {lab_pin.sym} 640 530 0 0 {name=p139 lab=vbnh}
C {lab_pin.sym} 760 440 0 1 {name=p140 lab=q_ts3}
C {lab_pin.sym} 760 470 0 1 {name=p141 lab=q_tc3}
C {lab_pin.sym} 760 650 0 1 {name=p142 lab=vdd}
C {lab_pin.sym} 760 680 0 1 {name=p143 lab=vss}
C {vm_unit.sym} 1100 560 0 0 {name=xuq3[7:0]}
C {lab_pin.sym} 1040 500 0 0 {name=p144 lab=gq_p}
C {lab_pin.sym} 1040 530 0 0 {name=p145 lab=gq_n}
C {lab_pin.sym} 1160 500 0 1 {name=p146 lab=out_p}
C {lab_pin.sym} 1160 530 0 1 {name=p147 lab=out_n}
C {lab_pin.sym} 1040 590 0 0 {name=p148 lab=q_ts3}
C {lab_pin.sym} 1040 620 0 0 {name=p149 lab=q_tc3}
C {lab_pin.sym} 1160 620 0 1 {name=p150 lab=vss}
T {slice 3: 8 units (1512 uA at full)} 1180 460 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} 700 980 0 0 {name=xcq4}
C {lab_pin.sym} 640 860 0 0 {name=p151 lab=q_mag4}
C {lab_pin.sym} 640 890 0 0 {name=p152 lab=q_sgn}
C {lab_pin.sym} 640 920 0 0 {name=p153 lab=vbnf}
C {lab_pin.sym} 640 950 0 0 {name=p154 lab=vbnh}
C {lab_pin.sym} 760 860 0 1 {name=p155 lab=q_ts4}
C {lab_pin.sym} 760 890 0 1 {name=p156 lab=q_tc4}
C {lab_pin.sym} 760 1070 0 1 {name=p157 lab=vdd}
C {lab_pin.sym} 760 1100 0 1 {name=p158 lab=vss}
C {vm_unit.sym} 1100 980 0 0 {name=xuq4[15:0]}
C {lab_pin.sym} 1040 920 0 0 {name=p159 lab=gq_p}
C {lab_pin.sym} 1040 950 0 0 {name=p160 lab=gq_n}
C {lab_pin.sym} 1160 920 0 1 {name=p161 lab=out_p}
C {lab_pin.sym} 1160 950 0 1 {name=p162 lab=out_n}
C {lab_pin.sym} 1040 1010 0 0 {name=p163 lab=q_ts4}
C {lab_pin.sym} 1040 1040 0 0 {name=p164 lab=q_tc4}
C {lab_pin.sym} 1160 1040 0 1 {name=p165 lab=vss}
T {slice 4: 16 units (3024 uA at full)} 1180 880 0 0 0.2 0.2 {}
C {vm_slice_ctl.sym} 700 1400 0 0 {name=xcq5}
C {lab_pin.sym} 640 1280 0 0 {name=p166 lab=q_mag5}
C {lab_pin.sym} 640 1310 0 0 {name=p167 lab=q_sgn}
C {lab_pin.sym} 640 1340 0 0 {name=p168 lab=vbnf}
C {lab_pin.sym} 640 1370 0 0 {name=p169 lab=vbnh}
C {lab_pin.sym} 760 1280 0 1 {name=p170 lab=q_ts5}
C {lab_pin.sym} 760 1310 0 1 {name=p171 lab=q_tc5}
C {lab_pin.sym} 760 1490 0 1 {name=p172 lab=vdd}
C {lab_pin.sym} 760 1520 0 1 {name=p173 lab=vss}
C {vm_unit.sym} 1100 1400 0 0 {name=xuq5[31:0]}
C {lab_pin.sym} 1040 1340 0 0 {name=p174 lab=gq_p}
C {lab_pin.sym} 1040 1370 0 0 {name=p175 lab=gq_n}
C {lab_pin.sym} 1160 1340 0 1 {name=p176 lab=out_p}
C {lab_pin.sym} 1160 1370 0 1 {name=p177 lab=out_n}
C {lab_pin.sym} 1040 1430 0 0 {name=p178 lab=q_ts5}
C {lab_pin.sym} 1040 1460 0 0 {name=p179 lab=q_tc5}
C {lab_pin.sym} 1160 1460 0 1 {name=p180 lab=vss}
T {slice 5: 32 units (6048 uA at full)} 1180 1300 0 0 0.2 0.2 {}
C {ipin.sym} -1500 -900 0 0 {name=p193 lab=gi_p}
C {ipin.sym} -1500 -870 0 0 {name=p194 lab=gi_n}
C {ipin.sym} -1500 -840 0 0 {name=p195 lab=gq_p}
C {ipin.sym} -1500 -810 0 0 {name=p196 lab=gq_n}
C {iopin.sym} -1500 -780 0 0 {name=p197 lab=out_p}
C {iopin.sym} -1500 -750 0 0 {name=p198 lab=out_n}
C {ipin.sym} -1500 -720 0 0 {name=p199 lab=i_sgn}
C {ipin.sym} -1500 -690 0 0 {name=p200 lab=i_mag0}
C {ipin.sym} -1500 -660 0 0 {name=p201 lab=i_mag1}
C {ipin.sym} -1500 -630 0 0 {name=p202 lab=i_mag2}
C {ipin.sym} -1500 -600 0 0 {name=p203 lab=i_mag3}
C {ipin.sym} -1500 -570 0 0 {name=p204 lab=i_mag4}
C {ipin.sym} -1500 -540 0 0 {name=p205 lab=i_mag5}
C {ipin.sym} -1500 -510 0 0 {name=p206 lab=q_sgn}
C {ipin.sym} -1500 -480 0 0 {name=p207 lab=q_mag0}
C {ipin.sym} -1500 -450 0 0 {name=p208 lab=q_mag1}
C {ipin.sym} -1500 -420 0 0 {name=p209 lab=q_mag2}
C {ipin.sym} -1500 -390 0 0 {name=p210 lab=q_mag3}
C {ipin.sym} -1500 -360 0 0 {name=p211 lab=q_mag4}
C {ipin.sym} -1500 -330 0 0 {name=p212 lab=q_mag5}
C {ipin.sym} -1500 -300 0 0 {name=p213 lab=vbnf}
C {ipin.sym} -1500 -270 0 0 {name=p214 lab=vbnh}
C {iopin.sym} -1500 -240 0 0 {name=p215 lab=vdd}
C {iopin.sym} -1500 -210 0 0 {name=p216 lab=vss}
