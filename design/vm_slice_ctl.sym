v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -140 60 -140 60 140 -60 140 -60 -140 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=mag dir=in}
B 5 -62.5 -92.5 -57.5 -87.5 {name=sgn dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vbnf dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=vbnh dir=in}
B 5 57.5 -122.5 62.5 -117.5 {name=ts dir=out}
B 5 57.5 -92.5 62.5 -87.5 {name=tc dir=out}
B 5 57.5 87.5 62.5 92.5 {name=vdd dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -160 0 0 0.2 0.2 {}
