* vm_tt: ppf and vm at tt with stand-ins for the buffer and the references
.include corner_tt.inc
.include ../../build/netlist/ppf.spice
.include ../../build/netlist/vm.spice
.param vcmv=0.88 iref=103u
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vsp ep 0 dc 1.15 ac 0.6 0 sin(1.15 0.6 915e6)
vsn en 0 dc 1.15 ac 0.6 180 sin(1.15 -0.6 915e6)
* the 50 ohm source resistors are noiseless here, so .noise shows ppf + vm only
rsp ep b_p 50 noisy=0
rsn en b_n 50 noisy=0
xppf b_p b_n gi_p gi_n gq_p gq_n vcm 0 ppf
vcm vcm 0 {vcmv}
* stand-ins for bias: a replica of one unit half (pair device, gate at vcm, over a tail device whose gate is
* taken from the replica's drain), so the replica tail sits at the array tails' Vds; ideal currents
* iref (vbnf, full) and iref/2 (vbnh, half).
xrf vbnf vcm yf 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xdf yf vbnf 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
idf vdd vbnf {iref}
xrh vbnh vcm yh 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xdh yh vbnh 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
idh vdd vbnh {iref/2}
vop out_p 0 0.65
von out_n 0 0.65
* transresistances for .noise: v(np,nn) = i(vop) - i(von) in A
hnp np 0 vop 1
hnn nn 0 von 1

xvm gi_p gi_n gq_p gq_n out_p out_n isgn im0 im1 im2 im3 im4 im5 qsgn qm0 qm1 qm2 qm3 qm4 qm5 vbnf vbnh vdd 0 vm
vsi isgn 0 0
vmi0 im0 0 0
vmi1 im1 0 0
vmi2 im2 0 0
vmi3 im3 0 0
vmi4 im4 0 0
vmi5 im5 0 0
vsq qsgn 0 0
vmq0 qm0 0 0
vmq1 qm1 0 0
vmq2 qm2 0 0
vmq3 qm3 0 0
vmq4 qm4 0 0
vmq5 qm5 0 0

.control
set num_threads=1
set noaskquit
let pi = 3.14159265358979
* code helpers: the magnitude bits are set with alter, listed below per run
* ---------- DC into out at several codes ----------
echo "=== DC into out (A), out at 0.65 V"
* code (0,0)
op
echo "dc code I=0 Q=0: out_p $&i(vop) out_n $&i(von) vbnf $&v(vbnf) vbnh $&v(vbnh)"
let dc00 = i(vop)
* code (+63,+63)
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5 vmq0 vmq1 vmq2 vmq3 vmq4 vmq5
  alter $s dc = 1.2
end
op
echo "dc code I=+63 Q=+63: out_p $&i(vop) out_n $&i(von)"
echo "stack I=+63 unit0: pair vds $&@n.xvm.xui0.xm1.nsg13_lv_nmos[vds] vdsat $&@n.xvm.xui0.xm1.nsg13_lv_nmos[vdss] ids $&@n.xvm.xui0.xm1.nsg13_lv_nmos[ids]; tail vds $&@n.xvm.xui0.xm3.nsg13_lv_nmos[vds] vdsat $&@n.xvm.xui0.xm3.nsg13_lv_nmos[vdss] ids $&@n.xvm.xui0.xm3.nsg13_lv_nmos[ids]"
echo "stack I=+63 unit0 parked pair: vgs $&@n.xvm.xui0.xm5.nsg13_lv_nmos[vgs] ids $&@n.xvm.xui0.xm5.nsg13_lv_nmos[ids]"
* code (-63,-63)
alter vsi dc = 1.2
alter vsq dc = 1.2
op
echo "dc code I=-63 Q=-63: out_p $&i(vop) out_n $&i(von)"
* code (-21,+42): I mags 0,2,4 ; Q mags 1,3,5
alter vsq dc = 0
foreach s vmi1 vmi3 vmi5 vmq0 vmq2 vmq4
  alter $s dc = 0
end
op
echo "dc code I=-21 Q=+42: out_p $&i(vop) out_n $&i(von)"
* code 0 again for the stack at half current
foreach s vmi0 vmi2 vmi4 vmq1 vmq3 vmq5
  alter $s dc = 0
end
alter vsi dc = 0
op
echo "stack code 0 unit0: pair vds $&@n.xvm.xui0.xm1.nsg13_lv_nmos[vds] vdsat $&@n.xvm.xui0.xm1.nsg13_lv_nmos[vdss] ids $&@n.xvm.xui0.xm1.nsg13_lv_nmos[ids]; tail vds $&@n.xvm.xui0.xm3.nsg13_lv_nmos[vds] vdsat $&@n.xvm.xui0.xm3.nsg13_lv_nmos[vdss] ids $&@n.xvm.xui0.xm3.nsg13_lv_nmos[ids]"

* ---------- AC: 860..960 MHz in 5 MHz steps; indices 0 (860), 11 (915), 20 (960) ----------
* run A: code (0,0)
ac lin 21 860e6 960e6
let id = (vop#branch - von#branch)/2
let gi = v(gi_p) - v(gi_n)
let gq = v(gq_p) - v(gq_n)
let ppi = v(xppf.ppi_p) - v(xppf.ppi_n)
let bd = v(b_p) - v(b_n)
let a1 = mag(id[11])
let a2 = mag(gi[11])/2
let a3 = mag(gq[11])/2
let a4 = mag(bd[11])/2
let a5 = mag(ppi[11])/2
echo "ac code 0, 915 MHz: |i per side| $&a1 A; per side peak: b $&a4 V, polyphase I node $&a5 V, gate I $&a2 V, gate Q $&a3 V"
set pA = $curplot
* run B: I = +63, Q = 0
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 1.2
end
ac lin 21 860e6 960e6
let id = (vop#branch - von#branch)/2
let gi = v(gi_p) - v(gi_n)
let gq = v(gq_p) - v(gq_n)
set pB = $curplot
* run C: I = 0, Q = +63
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 0
end
foreach s vmq0 vmq1 vmq2 vmq3 vmq4 vmq5
  alter $s dc = 1.2
end
ac lin 21 860e6 960e6
let id = (vop#branch - von#branch)/2
let gi = v(gi_p) - v(gi_n)
let gq = v(gq_p) - v(gq_n)
set pC = $curplot
* run D: I = +63, Q = +63 (gate load at full code on both axes)
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 1.2
end
ac lin 21 860e6 960e6
let id = (vop#branch - von#branch)/2
let gi = v(gi_p) - v(gi_n)
let gq = v(gq_p) - v(gq_n)
let ppi = v(xppf.ppi_p) - v(xppf.ppi_n)
set pD = $curplot
echo "=== full code per axis: current per side into out (A peak, deg), at 860 / 915 / 960 MHz"
foreach k 0 11 20
  let fI = {$pB}.id[$k]
  let fQ = {$pC}.id[$k]
  let fr = {$pB}.frequency[$k]
  let qe = 180/pi*ph(fQ/fI) - 90
  let ar = db(mag(fQ)/mag(fI))
  let mI = mag(fI)
  let phI = 180/pi*ph(fI)
  let mQ = mag(fQ)
  let phQ = 180/pi*ph(fQ)
  echo "f $&fr: I=+63 $&mI A at $&phI deg; Q=+63 $&mQ A at $&phQ deg; Q-I phase - 90 = $&qe deg; |Q|/|I| = $&ar dB"
end
echo "=== R11: gate voltage change from code 0 to full code (915 MHz)"
let rI = {$pB}.gi[11] / {$pA}.gi[11]
let rQ = {$pC}.gq[11] / {$pA}.gq[11]
let rIQ = {$pD}.gi[11] / {$pA}.gi[11]
let rQQ = {$pD}.gq[11] / {$pA}.gq[11]
let rP = {$pD}.ppi[11] / {$pA}.ppi[11]
let m1 = 100*(mag(rI)-1)
let p1 = 180/pi*ph(rI)
let m2 = 100*(mag(rQ)-1)
let p2 = 180/pi*ph(rQ)
let m3 = 100*(mag(rIQ)-1)
let p3 = 180/pi*ph(rIQ)
let m4 = 100*(mag(rQQ)-1)
let p4 = 180/pi*ph(rQQ)
let m5 = 100*(mag(rP)-1)
let p5 = 180/pi*ph(rP)
echo "R11 I gate, I 0->63 (Q 0): $&m1 % $&p1 deg"
echo "R11 Q gate, Q 0->63 (I 0): $&m2 % $&p2 deg"
echo "R11 I gate, both 0->63: $&m3 % $&p3 deg; Q gate, both 0->63: $&m4 % $&p4 deg"
echo "R11 polyphase I node (before the step-down), both 0->63: $&m5 % $&p5 deg"
let g1 = mag({$pB}.gi[11])/2
let g2 = mag({$pC}.gq[11])/2
echo "gate signal at full code, 915 MHz: I $&g1 V peak per side, Q $&g2 V peak per side"

* ---------- single slices on the I axis (Q = 0): current against weight ----------
foreach s vmq0 vmq1 vmq2 vmq3 vmq4 vmq5 vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 0
end
echo "=== single slices, I axis, 915 MHz: slice current / weight relative to full code / 63"
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 1.2
  ac lin 21 860e6 960e6
  let id = (vop#branch - von#branch)/2
  alter $s dc = 0
  let sm = mag(id[11])
  let sr = 63*id[11]/{$pB}.id[11]
  let ss = mag(sr)
  let sp = 180/pi*ph(sr)
  echo "slice $s: $&sm A per side; current / (full-code current / 63) = $&ss units (weight 2^k), phase $&sp deg"
end

* ---------- noise current into out (ppf + vm), 860..960 MHz ----------
echo "=== noise: differential current i(out_p) - i(out_n), A/sqrt(Hz); per side = half"
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5
  alter $s dc = 1.2
end
noise v(np,nn) vsp lin 21 860e6 960e6
setplot previous
let n1 = onoise_spectrum[0]
let n2 = onoise_spectrum[11]
let n3 = onoise_spectrum[20]
echo "noise I=+63 Q=0: 860 $&n1, 915 $&n2, 960 $&n3 A/sqrt(Hz) (differential)"
foreach s vmq0 vmq1 vmq2 vmq3 vmq4 vmq5
  alter $s dc = 1.2
end
noise v(np,nn) vsp lin 21 860e6 960e6
setplot previous
let n1 = onoise_spectrum[0]
let n2 = onoise_spectrum[11]
let n3 = onoise_spectrum[20]
echo "noise I=+63 Q=+63: 860 $&n1, 915 $&n2, 960 $&n3 A/sqrt(Hz) (differential)"
foreach s vmi0 vmi1 vmi2 vmi3 vmi4 vmi5 vmq0 vmq1 vmq2 vmq3 vmq4 vmq5
  alter $s dc = 0
end
noise v(np,nn) vsp lin 21 860e6 960e6
setplot previous
let n2 = onoise_spectrum[11]
echo "noise code 0: 915 $&n2 A/sqrt(Hz) (differential)"
.endc
.end
