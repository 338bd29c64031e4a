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
B 5 -62.5 -122.5 -57.5 -117.5 {name=b_p dir=in}
B 5 -62.5 -92.5 -57.5 -87.5 {name=b_n dir=in}
B 5 57.5 -122.5 62.5 -117.5 {name=gi_p dir=out}
B 5 57.5 -92.5 62.5 -87.5 {name=gi_n dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=gq_p dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=gq_n dir=out}
B 5 -62.5 87.5 -57.5 92.5 {name=vcm dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -160 0 0 0.2 0.2 {}
