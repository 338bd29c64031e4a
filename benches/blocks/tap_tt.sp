* tap_tt: the tap chain per divider step at tt: cdiv, hvbuf and bias_hv with stand-ins
* Run from benches/blocks: ngspice -b tap_tt.sp
.include corner_tt.inc
.include ../../build/netlist/cdiv.spice
.include ../../build/netlist/hvbuf.spice
.include ../../build/netlist/bias.spice
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvh vddh 0 {vddh}
* tap: two 50 ohm sources in antiphase; EMF amplitude set by the control section (pin at 1.5 V peak)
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

* stand-in for bias's vbh: 100 uA (bias mirrors its ibias 1:1) into a diode-connected hv nmos that is
* one twentieth of the sink (same unit, m=1 against m=20): 2 mA per side. Own supply, not in I(vvh).
vref vrs 0 3.3
iref vrs vbh 100u
xmref vbh vbh 0 0 sg13_hv_nmos w=12u l=0.5u ng=2 m=1

* stand-in polyphase load per side: two branches to vss, 600 ohm + 0.29 pF (RC = 1/(2 pi 910 MHz))
rl1p b_p l1p 600
cl1p l1p 0 0.29p
rl2p b_p l2p 600
cl2p l2p 0 0.29p
rl1n b_n l1n 600
cl1n l1n 0 0.29p
rl2n b_n l2n 600
cl2n l2n 0 0.29p
* test currents for the output impedance (AC 0 except in that run)
izp 0 b_p dc 0 ac 0
izn 0 b_n dc 0 ac 0

.control
set num_threads=1
set units=degrees
set fail = 0

* ---- DC levels and currents at vddh 3.0, 3.3, 3.6 (step 0)
foreach vh 3.0 3.3 3.6
  alter vvh dc = $vh
  op
  if length(v(vbx)) < 1
    echo "FAIL: op did not converge at vddh $vh"
    set fail = 1
  end
  let ifol = @n.xhvbuf.xmfp.nsg13_hv_nmos[ids]
  let irep = @n.xbias.xmr.nsg13_hv_nmos[ids]
  let ivh = -i(vvh)
  let phv = $vh * ivh
  let vdsk = v(b_p)
  let vdsatk = @n.xhvbuf.xmkp.nsg13_hv_nmos[vdss]
  echo "vddh = $vh : vbx = $&v(vbx) vgr = $&v(vgr) vs_replica = $&v(xbias.vs) x_dc = $&v(x_p) b_dc = $&v(b_p)"
  let hdr = $vh - v(vgr)
  let ifol = ifol*1e3
  let irep = irep*1e6
  let ivh = ivh*1e3
  let phv = phv*1e3
  echo "vddh = $vh : i_follower_ma = $&ifol i_replica_ua = $&irep i_vddh_ma = $&ivh p_vddh_mw = $&phv"
  echo "vddh = $vh : sink vds = $&vdsk vdsat = $&vdsatk ; vgr headroom vddh - vgr = $&hdr"
  if hdr < 0.3
    echo "FAIL: vgr above vddh - 0.3 V at vddh $vh"
    set fail = 1
  end
  if v(b_p) < 0.9
    echo "FAIL: b DC below 0.9 V at vddh $vh"
    set fail = 1
  end
end
alter vvh dc = 3.3

* ---- level shifters: every switch gate at vgr for dstep = 31 and at 0 V for dstep = 0, with vdd at
* 1.08 V (weakest pull-downs) and vddh 3.0 and 3.6 V
alter vvdd dc = 1.08
foreach vh 3.0 3.6
  alter vvh dc = $vh
  foreach st 0 31
    let dv = $st/31*1.08
    foreach v vd0 vd1 vd2 vd3 vd4
      alter $v dc = $&dv
    end
    op
    let want = $st/31*v(vgr)
    foreach gn g0 g1 g2 g3 g4
      let gv = v(xcdiv.$gn)
      let err = abs(gv - want)
      echo "level shift vdd 1.08 vddh $vh dstep $st : $gn = $&gv (vgr $&v(vgr))"
      if err > 0.05
        echo "FAIL: level shifter output $gn off its rail at vddh $vh dstep $st"
        set fail = 1
      end
    end
  end
end
alter vvdd dc = 1.2
foreach v vd0 vd1 vd2 vd3 vd4
  alter $v dc = 0
end
alter vvh dc = 3.3

* ---- divider steps at 915 MHz, vddh 3.3
echo "step  emf_pk_v  tap_pk_v  x_pk_v  b_pk_v  x_over_tap_db  x_phase_deg  step_db  step_deg  b_over_x_db"
set maxstep = 0
set nonmono = 0
set prevdb = 0
set prevph = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let kk = $k
  let b0 = kk - 2*floor(kk/2)
  let b1 = floor(kk/2) - 2*floor(kk/4)
  let b2 = floor(kk/4) - 2*floor(kk/8)
  let b3 = floor(kk/8) - 2*floor(kk/16)
  let b4 = floor(kk/16)
  alter vd0 dc = $&b0*1.2
  alter vd1 dc = $&b1*1.2
  alter vd2 dc = $&b2*1.2
  alter vd3 dc = $&b3*1.2
  alter vd4 dc = $&b4*1.2
  ac lin 1 915e6 915e6
  let gpin = mag(v(tap_p))
  let emfpk = 1.5/gpin
  let gx = (v(x_p)-v(x_n))/(v(tap_p)-v(tap_n))
  let gb = (v(b_p)-v(b_n))/(v(tap_p)-v(tap_n))
  let xpk = 1.5*mag(v(x_p)/v(tap_p))
  let bpk = 1.5*mag(v(b_p)/v(tap_p))
  let xdb = db(gx)
  let xph = ph(gx)
  let bx = db(gb/gx)
  let sdb = xdb - $prevdb
  let sph = xph - $prevph
  if $k = 0
    let sdb = 0
    let sph = 0
    set x0db = "$&xdb"
    set x0pk = "$&xpk"
  end
  let asd = abs(sdb)
  if asd > $maxstep
    set maxstep = "$&asd"
  end
  if sdb > 0
    let nm = $nonmono + 1
    set nonmono = "$&nm"
  end
  set prevdb = "$&xdb"
  set prevph = "$&xph"
  echo "$k  $&emfpk  1.5  $&xpk  $&bpk  $&xdb  $&xph  $&sdb  $&sph  $&bx"
end
let range = $x0db - $prevdb
echo "x_pk_step0_v = $x0pk"
echo "range_db = $&range"
echo "max_step_db = $maxstep"
echo "steps_up = $nonmono (monotonic when 0)"
if range < 21
  echo "FAIL: range below 21 dB"
  set fail = 1
end
if $maxstep > 2.5
  echo "FAIL: a step above 2.5 dB"
  set fail = 1
end
if $nonmono > 0
  echo "FAIL: steps not monotonic"
  set fail = 1
end

* ---- follower output impedance at step 0, 915 MHz (polyphase load removed, taps at AC 0 behind 50 ohm)
foreach v vd0 vd1 vd2 vd3 vd4
  alter $v dc = 0
end
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
foreach r rl1p rl2p rl1n rl2n
  alter $r = 1e12
end
ac lin 1 915e6 915e6
let zo = v(b_p)
let zm = mag(zo)
let zr = real(zo)
let zi = imag(zo)
echo "zout_mag_ohm = $&zm (real $&zr, imag $&zi)"
if zm > 60
  echo "FAIL: output impedance above 60 ohm"
  set fail = 1
end
foreach r rl1p rl2p rl1n rl2n
  alter $r = 600
end
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1

* ---- ratings: 915 MHz transient at vddh 3.6 V, tap 1.5 V peak per pin, step 0 and step 31
set hvl = ( v(b_n) v(b_n)-v(vbh) v(b_p) v(b_p)-v(vbh) v(dstep0) v(dstep1) v(dstep2) v(dstep3) v(dstep4) v(vbh) v(vbx) v(vbx)-v(vgr) v(vbx)-v(xbias.vs) v(vddh)-v(b_n) v(vddh)-v(b_p) v(vddh)-v(x_n)  )
set hvl = ( $hvl v(vddh)-v(x_p) v(x_n) v(x_n)-v(b_n) v(x_p) v(x_p)-v(b_p) v(xbias.vs) v(xcdiv.a0) v(xcdiv.a0)-v(dstep0) v(xcdiv.a0)-v(vgr) v(xcdiv.a0)-v(xcdiv.ab0) v(xcdiv.a1) v(xcdiv.a1)-v(dstep1) v(xcdiv.a1)-v(vgr)  )
set hvl = ( $hvl v(xcdiv.a1)-v(xcdiv.ab1) v(xcdiv.a2) v(xcdiv.a2)-v(dstep2) v(xcdiv.a2)-v(vgr) v(xcdiv.a2)-v(xcdiv.ab2) v(xcdiv.a3) v(xcdiv.a3)-v(dstep3) v(xcdiv.a3)-v(vgr) v(xcdiv.a3)-v(xcdiv.ab3) v(xcdiv.a4)  )
set hvl = ( $hvl v(xcdiv.a4)-v(dstep4) v(xcdiv.a4)-v(vgr) v(xcdiv.a4)-v(xcdiv.ab4) v(xcdiv.ab0) v(xcdiv.ab0)-v(vgr) v(xcdiv.ab0)-v(xcdiv.db0) v(xcdiv.ab1) v(xcdiv.ab1)-v(vgr) v(xcdiv.ab1)-v(xcdiv.db1) v(xcdiv.ab2)  )
set hvl = ( $hvl v(xcdiv.ab2)-v(vgr) v(xcdiv.ab2)-v(xcdiv.db2) v(xcdiv.ab3) v(xcdiv.ab3)-v(vgr) v(xcdiv.ab3)-v(xcdiv.db3) v(xcdiv.ab4) v(xcdiv.ab4)-v(vgr) v(xcdiv.ab4)-v(xcdiv.db4) v(xcdiv.d0_n)  )
set hvl = ( $hvl v(xcdiv.d0_n)-v(xcdiv.g0) v(xcdiv.d0_p) v(xcdiv.d0_p)-v(xcdiv.g0) v(xcdiv.d1_n) v(xcdiv.d1_n)-v(xcdiv.g1) v(xcdiv.d1_p) v(xcdiv.d1_p)-v(xcdiv.g1) v(xcdiv.d2_n) v(xcdiv.d2_n)-v(xcdiv.g2) v(xcdiv.d2_p)  )
set hvl = ( $hvl v(xcdiv.d2_p)-v(xcdiv.g2) v(xcdiv.d3_n) v(xcdiv.d3_n)-v(xcdiv.g3) v(xcdiv.d3_p) v(xcdiv.d3_p)-v(xcdiv.g3) v(xcdiv.d4_n) v(xcdiv.d4_n)-v(xcdiv.g4) v(xcdiv.d4_p) v(xcdiv.d4_p)-v(xcdiv.g4) v(xcdiv.db0)  )
set hvl = ( $hvl v(xcdiv.db1) v(xcdiv.db2) v(xcdiv.db3) v(xcdiv.db4) v(xcdiv.g0) v(xcdiv.g0)-v(vbx) v(xcdiv.g0)-v(vgr) v(xcdiv.g0)-v(xcdiv.a0) v(xcdiv.g1) v(xcdiv.g1)-v(vbx) v(xcdiv.g1)-v(vgr) v(xcdiv.g1)-v(xcdiv.a1)  )
set hvl = ( $hvl v(xcdiv.g2) v(xcdiv.g2)-v(vbx) v(xcdiv.g2)-v(vgr) v(xcdiv.g2)-v(xcdiv.a2) v(xcdiv.g3) v(xcdiv.g3)-v(vbx) v(xcdiv.g3)-v(vgr) v(xcdiv.g3)-v(xcdiv.a3) v(xcdiv.g4) v(xcdiv.g4)-v(vbx) v(xcdiv.g4)-v(vgr)  )
set hvl = ( $hvl v(xcdiv.g4)-v(xcdiv.a4) v(xcdiv.r0_n)-v(vbx) v(xcdiv.r0_n)-v(vgr) v(xcdiv.r0_n)-v(xcdiv.g0) v(xcdiv.r0_p)-v(vbx) v(xcdiv.r0_p)-v(vgr) v(xcdiv.r0_p)-v(xcdiv.g0) v(xcdiv.r1_n)-v(vbx)  )
set hvl = ( $hvl v(xcdiv.r1_n)-v(vgr) v(xcdiv.r1_n)-v(xcdiv.g1) v(xcdiv.r1_p)-v(vbx) v(xcdiv.r1_p)-v(vgr) v(xcdiv.r1_p)-v(xcdiv.g1) v(xcdiv.r2_n)-v(vbx) v(xcdiv.r2_n)-v(vgr) v(xcdiv.r2_n)-v(xcdiv.g2)  )
set hvl = ( $hvl v(xcdiv.r2_p)-v(vbx) v(xcdiv.r2_p)-v(vgr) v(xcdiv.r2_p)-v(xcdiv.g2) v(xcdiv.r3_n)-v(vbx) v(xcdiv.r3_n)-v(vgr) v(xcdiv.r3_n)-v(xcdiv.g3) v(xcdiv.r3_p)-v(vbx) v(xcdiv.r3_p)-v(vgr)  )
set hvl = ( $hvl v(xcdiv.r3_p)-v(xcdiv.g3) v(xcdiv.r4_n)-v(vbx) v(xcdiv.r4_n)-v(vgr) v(xcdiv.r4_n)-v(xcdiv.g4) v(xcdiv.r4_p)-v(vbx) v(xcdiv.r4_p)-v(vgr) v(xcdiv.r4_p)-v(xcdiv.g4) )
set lvl = ( v(dstep0) v(dstep0)-v(vdd) v(dstep1) v(dstep1)-v(vdd) v(dstep2) v(dstep2)-v(vdd) v(dstep3) v(dstep3)-v(vdd) v(dstep4) v(dstep4)-v(vdd) v(xcdiv.db0) v(xcdiv.db0)-v(dstep0) v(xcdiv.db0)-v(vdd)  )
set lvl = ( $lvl v(xcdiv.db1) v(xcdiv.db1)-v(dstep1) v(xcdiv.db1)-v(vdd) v(xcdiv.db2) v(xcdiv.db2)-v(dstep2) v(xcdiv.db2)-v(vdd) v(xcdiv.db3) v(xcdiv.db3)-v(dstep3) v(xcdiv.db3)-v(vdd) v(xcdiv.db4)  )
set lvl = ( $lvl v(xcdiv.db4)-v(dstep4) v(xcdiv.db4)-v(vdd) )
alter vvh dc = 3.6
foreach st 0 31
  let dv = $st/31*1.2
  foreach v vd0 vd1 vd2 vd3 vd4
    alter $v dc = $&dv
  end
  ac lin 1 915e6 915e6
  let emfpk = 1.5/mag(v(tap_p))
  alter @vtp[sin] = [ 0 $&emfpk 915e6 ]
  alter @vtn[sin] = [ 0 -$&emfpk 915e6 ]
  tran 10p 25n
  let tappk = vecmax(abs(v(tap_p)))
  let xpk = (vecmax(v(x_p)) - vecmin(v(x_p)))/2
  let bpk = (vecmax(v(b_p)) - vecmin(v(b_p)))/2
  let bmin = vecmin(v(b_p))
  let xmax = vecmax(v(x_p))
  echo "tran step $st : tap_pk_v = $&tappk x_pk_v = $&xpk b_pk_v = $&bpk b_min_v = $&bmin x_max_v = $&xmax"
  let worst = 0
  set wp = none
  foreach p $hvl
    let t = vecmax(abs($p))
    if t > worst
      let worst = t
      set wp = "$p"
    end
  end
  let railpk = vecmax(abs(v(vddh)))
  echo "hv_design_peak_v step $st = $&worst at $wp (pairs not tied straight to the rails; by design <= 3.4)"
  echo "hv_rail_peak_v step $st = $&railpk (follower drain to bulk: vddh to vss)"
  if worst > 3.4
    echo "FAIL: hv device above 3.4 V on terminals not tied to the rails at step $st"
    set fail = 1
  end
  if railpk > worst
    let worst = railpk
  end
  echo "hv_peak_v step $st = $&worst"
  if worst > 3.6
    echo "FAIL: hv device above 3.6 V at step $st"
    set fail = 1
  end
  let lworst = 0
  foreach p $lvl
    let t = vecmax(abs($p))
    if t > lworst
      let lworst = t
    end
  end
  echo "lv_peak_v step $st = $&lworst"
  if lworst > 1.5
    echo "FAIL: lv device above 1.5 V at step $st"
    set fail = 1
  end
end
if $fail = 1
  echo "tap_tt: FAIL"
else
  echo "tap_tt: all checks pass"
end
.endc
.end
