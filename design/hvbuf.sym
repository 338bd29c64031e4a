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
B 4 -100 -20 100 140 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
L 4 -120 0 -100 0 {}
B 5 -122 -2 -117 2 {name=x_p dir=in}
T {x_p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122 17 -117 22 {name=x_n dir=in}
T {x_n} -95 14 0 0 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117 37 122 42 {name=b_p dir=out}
T {b_p} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117 57 122 62 {name=b_n dir=out}
T {b_n} 95 54 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122 77 -117 82 {name=vbh dir=in}
T {vbh} -95 74 0 0 0.2 0.2 {}
L 4 120 100 100 100 {}
B 5 117 97 122 102 {name=vddh dir=inout}
T {vddh} 95 94 0 1 0.2 0.2 {}
L 4 120 120 100 120 {}
B 5 117 117 122 122 {name=vss dir=inout}
T {vss} 95 114 0 1 0.2 0.2 {}
