* tap_corners circuit: cdiv -> hvbuf -> ppf with bias_hv, stand-ins for bias's vbh branch and the VM gates
.include ../../build/netlist/cdiv.spice
.include ../../build/netlist/hvbuf.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/ppf.spice
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvh vddh 0 {vddh}

* tap: two 50 ohm sources in antiphase, EMF set for 1.5 V peak on each pin
vtp etp 0 dc 0 ac 1 sin(0 3 915e6)
vtn etn 0 dc 0 ac 1 180 sin(0 -3 915e6)
rtp etp tap_p 50
rtn etn tap_n 50
vd0 dstep0 0 dc 0
vd1 dstep1 0 dc 0
vd2 dstep2 0 dc 0
vd3 dstep3 0 dc 0
vd4 dstep4 0 dc 0

xcdiv tap_p tap_n x_p x_n dstep0 dstep1 dstep2 dstep3 dstep4 vbx vgr vdd 0 cdiv
xhvbuf x_p x_n b_p b_n vbh vddh 0 hvbuf
xbias vbx vgr vddh 0 bias_hv

* stand-in for bias's vbh branch: 100 uA from vddh into a diode-connected unit of the sink, and the
* 100 uA of its PMOS mirror diode, both in I(vvh); rvbhoff stands for the disable pull-down
iref vddh vbh 100u
xmref vbh vbh 0 0 sg13_hv_nmos w=12u l=0.5u ng=2 m=1
iref2 vddh 0 100u
cvbh vbh 0 0.9p
rvbhoff vbh 0 1e12

* polyphase through 1 mohm links (opened for the output impedance), VM gates as 0.8 pF each
rlp b_p bl_p 1m
rln b_n bl_n 1m
xppf bl_p bl_n gi_p gi_n gq_p gq_n vcm 0 ppf
vcm vcm 0 0.88
cgip gi_p 0 0.8p
cgin gi_n 0 0.8p
cgqp gq_p 0 0.8p
cgqn gq_n 0 0.8p

* test currents for the output impedance
izp 0 b_p dc 0 ac 0
izn 0 b_n dc 0 ac 0
