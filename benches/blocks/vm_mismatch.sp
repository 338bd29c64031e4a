* vm_mismatch: VM full-scale and largest-carry currents per axis at tt with the kit's mismatch models
* vm_mismatch.py writes one copy per seed (the header's .option seed) and collects the figures.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=1.2
.include ../../build/netlist/ppf.spice
.include ../../build/netlist/vm.spice
.include ../../build/netlist/vmbias.spice

* drive at b as the buffer gives it at step 0, out held at its DC, ivm from an ideal sink
vdd vdd 0 {vdd}
vbp b_p 0 dc 1.27 ac 0.55
vbn b_n 0 dc 1.27 ac 0.55 180
xppf b_p b_n gi_p gi_n gq_p gq_n vcm 0 ppf
iivm ivm 0 92u
vsic sic 0 {vdd}
xvb ivm sic vbnf vbnh vcm vdd 0 vmbias
vop out_p 0 0.6
von out_n 0 0.6
xvm gi_p gi_n gq_p gq_n out_p out_n isg i0 i1 i2 i3 i4 i5 qsg q0 q1 q2 q3 q4 q5 vbnf vbnh vdd 0 vm
vis isg 0 0
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vi4 i4 0 0
vi5 i5 0 0
vqs qsg 0 0
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0

.control
set noaskquit

* I axis: codes 31, 32, 63 (Q at zero)
foreach v vi0 vi1 vi2 vi3 vi4
  alter $v dc = 1.2
end
ac lin 1 915meg 915meg
let i31 = (i(vop) - i(von))/2
alter vi5 dc = 1.2
foreach v vi0 vi1 vi2 vi3 vi4
  alter $v dc = 0
end
ac lin 1 915meg 915meg
let i32 = (i(vop) - i(von))/2
foreach v vi0 vi1 vi2 vi3 vi4
  alter $v dc = 1.2
end
ac lin 1 915meg 915meg
let i63 = (i(vop) - i(von))/2
foreach v vi0 vi1 vi2 vi3 vi4 vi5
  alter $v dc = 0
end

* Q axis the same
foreach v vq0 vq1 vq2 vq3 vq4
  alter $v dc = 1.2
end
ac lin 1 915meg 915meg
let q31 = (i(vop) - i(von))/2
alter vq5 dc = 1.2
foreach v vq0 vq1 vq2 vq3 vq4
  alter $v dc = 0
end
ac lin 1 915meg 915meg
let q32 = (i(vop) - i(von))/2
foreach v vq0 vq1 vq2 vq3 vq4
  alter $v dc = 1.2
end
ac lin 1 915meg 915meg
let q63 = (i(vop) - i(von))/2

let dnl_i = (abs(ac2.i32) - abs(ac1.i31))/(abs(ac3.i63)/63) - 1
let dnl_q = (abs(ac5.q32) - abs(ac4.q31))/(abs(ac6.q63)/63) - 1
let fs_i = abs(ac3.i63)*1000
let fs_q = abs(ac6.q63)*1000
echo "RES dnl_i $&dnl_i"
echo "RES dnl_q $&dnl_q"
echo "RES fs_i_ma $&fs_i"
echo "RES fs_q_ma $&fs_q"
.endc
.end
