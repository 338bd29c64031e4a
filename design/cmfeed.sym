v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 137.5 -62.5 142.5 -57.5 {name=out_p dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=out_n dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vbp dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=cmd dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=cmg dir=in}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {out_p} 80 -68 0 0 0.15 0.15 {}
T {out_n} 80 -28 0 0 0.15 0.15 {}
T {vbp} -115 -68 0 0 0.15 0.15 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 80 0 0 0.15 0.15 {}
T {cmd} -115 12 0 0 0.15 0.15 {}
T {cmg} -115 52 0 0 0.15 0.15 {}
