v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_hv: vddh-domain references, from vddh alone (present whatever sic_en and ibias do, R5).
vbx = Vs + Vgs(replica): one unit of the hvbuf follower (which has 32) at ~62 uA, near the follower's 66 uA per unit,
source on Rs so that the follower output sits at ~Vs (>= 0.9 V). vgr = 0.88 vddh (<= vddh - 0.3 V from 3.0 to 3.6 V).} -800 -700 0 0 0.3 0.3 {}
C {opin.sym} -800 -500 0 0 {name=l1 lab=vbx}
C {opin.sym} -800 -480 0 0 {name=l2 lab=vgr}
C {iopin.sym} -800 -460 0 0 {name=l3 lab=vddh}
C {iopin.sym} -800 -440 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=Rtop w=0.5u l=34.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -300 -330 0 1 {name=l5 lab=vddh}
C {lab_pin.sym} -300 -270 0 1 {name=l6 lab=vbx}
T {Rtop: rppd 0.5u x 34.5u (~18.0 kohm): replica current ~62 uA at 3.3 V (55-70 uA over 3.0-3.6 V)} -240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -150 0 0 {name=Mr l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l7 lab=vbx}
C {lab_pin.sym} -320 -150 0 0 {name=l8 lab=vbx}
C {lab_pin.sym} -280 -120 0 1 {name=l9 lab=vs}
C {lab_pin.sym} -280 -150 0 1 {name=l10 lab=vss}
T {Mr: 10u/0.45u ng=2: one unit of the follower (Mf in hvbuf), diode-connected} -240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=Rs w=0.5u l=37.5u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} -300 -30 0 1 {name=l11 lab=vs}
C {lab_pin.sym} -300 30 0 1 {name=l12 lab=vss}
T {Rs: rppd 0.5u x 37.5u (~19.6 kohm): Vs ~1.2 V ~ follower output DC (1.06 V at vddh 3.0)} -240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R1 w=0.5u l=39u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 100 -330 0 1 {name=l13 lab=vddh}
C {lab_pin.sym} 100 -270 0 1 {name=l14 lab=vgr}
T {R1, R2: rppd 0.5u x 39u / 279u: vgr = 0.88 vddh, ~20 uA} 160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R2 w=0.5u l=279u model=rppd spiceprefix=X b=0 m=1 body=vss}
C {lab_pin.sym} 100 -130 0 1 {name=l15 lab=vgr}
C {lab_pin.sym} 100 -70 0 1 {name=l16 lab=vss}
T {R2: lower leg of the vgr divider} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Cvbx model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l17 lab=vbx}
C {lab_pin.sym} 400 -270 0 1 {name=l18 lab=vss}
T {Cvbx, Cvgr: cap_cmim 25.77u sq ~1 pF: hold vbx and vgr still} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cvgr model=cap_cmim w=25.765u l=25.765u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l19 lab=vgr}
C {lab_pin.sym} 400 -70 0 1 {name=l20 lab=vss}
T {Cvgr: as Cvbx} 460 -120 0 0 0.2 0.2 {}
