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
B 4 -100 -20 100 80 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
L 4 120 0 100 0 {}
B 5 117 -2 122 2 {name=vbx dir=out}
T {vbx} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
B 5 117 17 122 22 {name=vgr dir=out}
T {vgr} 95 14 0 1 0.2 0.2 {}
L 4 120 40 100 40 {}
B 5 117 37 122 42 {name=vddh dir=inout}
T {vddh} 95 34 0 1 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 117 57 122 62 {name=vss dir=inout}
T {vss} 95 54 0 1 0.2 0.2 {}
