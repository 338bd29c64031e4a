v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 -140 80 -120 80 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=rx_p dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=rx_n dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=fb_p dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=fb_n dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=out_p dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=out_n dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=vbp dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
T {rx_p} -115 -108 0 0 0.15 0.15 {}
T {rx_n} -115 -68 0 0 0.15 0.15 {}
T {fb_p} -115 -28 0 0 0.15 0.15 {}
T {fb_n} -115 12 0 0 0.15 0.15 {}
T {out_p} 80 -108 0 0 0.15 0.15 {}
T {out_n} 80 -68 0 0 0.15 0.15 {}
T {vbp} -115 72 0 0 0.15 0.15 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {vss} 5 120 0 0 0.15 0.15 {}
