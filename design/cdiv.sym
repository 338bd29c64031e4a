v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
B 4 -100 -20 100 260 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
L 4 -120 0 -100 0 {}
B 5 -122 -2 -117 2 {name=tap_p dir=in}
T {tap_p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122 17 -117 22 {name=tap_n dir=in}
T {tap_n} -95 14 0 0 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117 37 122 42 {name=x_p dir=out}
T {x_p} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117 57 122 62 {name=x_n dir=out}
T {x_n} 95 54 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122 77 -117 82 {name=dstep0 dir=in}
T {dstep0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122 97 -117 102 {name=dstep1 dir=in}
T {dstep1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122 117 -117 122 {name=dstep2 dir=in}
T {dstep2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122 137 -117 142 {name=dstep3 dir=in}
T {dstep3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122 157 -117 162 {name=dstep4 dir=in}
T {dstep4} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
B 5 -122 177 -117 182 {name=vbx dir=in}
T {vbx} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122 197 -117 202 {name=vgr dir=in}
T {vgr} -95 194 0 0 0.2 0.2 {}
L 4 120 220 100 220 {}
B 5 117 217 122 222 {name=vdd dir=inout}
T {vdd} 95 214 0 1 0.2 0.2 {}
L 4 120 240 100 240 {}
B 5 117 237 122 242 {name=vss dir=inout}
T {vss} 95 234 0 1 0.2 0.2 {}
