v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=g_p dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=g_n dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=out_p dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=out_n dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=ts dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=tc dir=in}
B 5 57.5 57.5 62.5 62.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
