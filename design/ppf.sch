v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ppf: one-stage RC-CR polyphase (I = R-C low-pass, Q = C-R high-pass: exact 90 deg for equal capacitive loads; |I| = |Q|
at 1/(2 pi R C) = 910 MHz), then per VM gate a coupling cap against the VM gate load (the fixed step-down; no separate
shunt cap, see CC*) with an rppd bias resistor to vcm. Loads of the step-down and VM gates are equal on I and Q, so they only scale both axes (same denominator).} -1200 -900 0 0 0.3 0.3 {}
T {RI*, RQ*: rppd 3u x 4.4u, ~402 ohm (two thirds of the first 604 ohm: the drawn VM's gate wiring, ~0.4 pF a net, took a third
of the gate signal at 604 ohm; the buffer's ~50 ohm source is still small against it)
CI*, CQ*: cap_cmim 16.93u x 16.93u, ~435 fF: R C = 1/(2 pi 910 MHz)} -1200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 -500 0 0 {name=RIp w=3e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -800 -530 0 1 {name=p1 lab=b_p}
C {lab_pin.sym} -800 -470 0 1 {name=p2 lab=ppi_p}
T {CI*, CQ*: cap_cmim 13.82u x 13.82u, ~290 fF: with RI*, RQ* (604 ohm) RC = 1/(2 pi 910 MHz), the band's centre} -1200 -560 0 0 0.2 0.2 {}
T {RB*: rppd 0.5u x 40u, ~20 kohm to vcm: DC bias of each VM gate; against ~2.3 pF at the gate its noise
reaches the gate filtered (1/(2 pi 20k 2.3p) ~3.5 MHz, far below the band)} -1200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -400 0 0 {name=CIp model=cap_cmim w=16.93e-6 l=16.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -700 -430 0 1 {name=p3 lab=ppi_p}
C {lab_pin.sym} -700 -370 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 -500 0 0 {name=CQp model=cap_cmim w=16.93e-6 l=16.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -530 0 1 {name=p5 lab=ppq_p}
C {lab_pin.sym} -600 -470 0 1 {name=p6 lab=b_p}
C {sg13g2_pr/rppd.sym} -500 -400 0 0 {name=RQp w=3e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -500 -430 0 1 {name=p7 lab=ppq_p}
C {lab_pin.sym} -500 -370 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -800 -100 0 0 {name=CCip model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -130 0 1 {name=p9 lab=ppi_p}
C {lab_pin.sym} -800 -70 0 1 {name=p10 lab=gi_p}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=RBip w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -600 -30 0 1 {name=p11 lab=gi_p}
C {lab_pin.sym} -600 30 0 1 {name=p12 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -800 200 0 0 {name=CCqp model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 170 0 1 {name=p13 lab=ppq_p}
C {lab_pin.sym} -800 230 0 1 {name=p14 lab=gq_p}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=RBqp w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -600 270 0 1 {name=p15 lab=gq_p}
C {lab_pin.sym} -600 330 0 1 {name=p16 lab=vcm}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=RIn w=3e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 400 -530 0 1 {name=p17 lab=b_n}
C {lab_pin.sym} 400 -470 0 1 {name=p18 lab=ppi_n}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CIn model=cap_cmim w=16.93e-6 l=16.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=p19 lab=ppi_n}
C {lab_pin.sym} 500 -370 0 1 {name=p20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=CQn model=cap_cmim w=16.93e-6 l=16.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 1 {name=p21 lab=ppq_n}
C {lab_pin.sym} 600 -470 0 1 {name=p22 lab=b_n}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=RQn w=3e-6 l=4.4e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 700 -430 0 1 {name=p23 lab=ppq_n}
C {lab_pin.sym} 700 -370 0 1 {name=p24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CCin model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=p25 lab=ppi_n}
C {lab_pin.sym} 400 -70 0 1 {name=p26 lab=gi_n}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBin w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 -30 0 1 {name=p27 lab=gi_n}
C {lab_pin.sym} 600 30 0 1 {name=p28 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CCqn model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=p29 lab=ppq_n}
C {lab_pin.sym} 400 230 0 1 {name=p30 lab=gq_n}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RBqn w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 600 270 0 1 {name=p31 lab=gq_n}
C {lab_pin.sym} 600 330 0 1 {name=p32 lab=vcm}
T {CC*: cap_cmim 44.6u x 44.6u (~3 pF) coupling cap. No separate shunt cap: the VM gate load (~0.8 pF of gates per net,
code-dependent, and ~0.4 pF of the drawn array's wiring) is already more than the shunt the step-down needs; CC against it
steps the gate down to 0.72 of the polyphase node, and CC's load on the polyphase gives the rest: about 0.13 V peak per gate
side for 0.55 V at b (by the network's equations). 3 pF rather than 2 pF gives 6% more gate signal for the same buffer current.
CC bottom plate (MINUS) at the gate, CQ bottom plate at b (the low-impedance side), CI bottom plate at vss.
RB*: rppd 0.5u x 40u, ~20 kohm to vcm: its noise is shunted by ~4 pF at the gate (corner ~2 MHz), no DC current.} -1200 500 0 0 0.2 0.2 {}
T {Estimates (not extracted, they leave when drawn): b_p/b_n route from hvbuf ~20 fF + CQ bottom plate ~3 fF (1% of C);
gate nets from ppf to the VM array edge ~20 fF + CC bottom plate (1% of CC).} -1200 760 0 0 0.2 0.2 {}
C {capa.sym} -1100 900 0 0 {name=CW1 m=1 value=23f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1100 870 0 1 {name=p33 lab=b_p}
C {lab_pin.sym} -1100 930 0 1 {name=p34 lab=vss}
C {capa.sym} -980 900 0 0 {name=CW2 m=1 value=23f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -980 870 0 1 {name=p35 lab=b_n}
C {lab_pin.sym} -980 930 0 1 {name=p36 lab=vss}
C {capa.sym} -860 900 0 0 {name=CW3 m=1 value=35f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -860 870 0 1 {name=p37 lab=gi_p}
C {lab_pin.sym} -860 930 0 1 {name=p38 lab=vss}
C {capa.sym} -740 900 0 0 {name=CW4 m=1 value=35f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -740 870 0 1 {name=p39 lab=gi_n}
C {lab_pin.sym} -740 930 0 1 {name=p40 lab=vss}
C {capa.sym} -620 900 0 0 {name=CW5 m=1 value=35f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -620 870 0 1 {name=p41 lab=gq_p}
C {lab_pin.sym} -620 930 0 1 {name=p42 lab=vss}
C {capa.sym} -500 900 0 0 {name=CW6 m=1 value=35f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 870 0 1 {name=p43 lab=gq_n}
C {lab_pin.sym} -500 930 0 1 {name=p44 lab=vss}
C {ipin.sym} -1500 -900 0 0 {name=p45 lab=b_p}
C {ipin.sym} -1500 -870 0 0 {name=p46 lab=b_n}
C {opin.sym} -1500 -840 0 0 {name=p47 lab=gi_p}
C {opin.sym} -1500 -810 0 0 {name=p48 lab=gi_n}
C {opin.sym} -1500 -780 0 0 {name=p49 lab=gq_p}
C {opin.sym} -1500 -750 0 0 {name=p50 lab=gq_n}
C {ipin.sym} -1500 -720 0 0 {name=p51 lab=vcm}
C {iopin.sym} -1500 -690 0 0 {name=p52 lab=vss}
