v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ivm dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sic_en dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=vbnf dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=vbnh dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=vcm dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 90 0 0 0.2 0.2 {}
