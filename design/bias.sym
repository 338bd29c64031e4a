v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=ibias dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=sic_en dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=vbp dir=out}
B 5 77.5 -102.5 82.5 -97.5 {name=ivm dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=vbh dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=vbx dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=vgr dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=vddh dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 150 0 0 0.2 0.2 {}
T {ibias} -75 -127 0 0 0.12 0.12 {}
T {sic_en} -75 -107 0 0 0.12 0.12 {}
T {vbp} 55 -127 0 0 0.12 0.12 {}
T {ivm} 55 -107 0 0 0.12 0.12 {}
T {vbh} 55 -87 0 0 0.12 0.12 {}
T {vbx} 55 -67 0 0 0.12 0.12 {}
T {vgr} 55 -47 0 0 0.12 0.12 {}
