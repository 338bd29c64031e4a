* tap_corners: cdiv -> hvbuf -> ppf at tt, ss_cold, ss_hot and ff_cold, step 0 and step 31
* Run from benches/blocks (about 2 min): ngspice -b tap_corners.sp
.control
set num_threads=1
set fail = 0
let fc = 915e6
let per = 1/fc

* Every figure starts at a failing value, so that a measure whose vector is missing fails its check.

* ---- self-test: Fourier sum and worst-of pick on known answers, a missing vector

let nt = 64*20
let tt0 = vector(nt)*per/64
let syn = 0.5*sin(2*pi*fc*tt0 + 0.3) + 0.02*cos(4*pi*fc*tt0)
let c1 = cos(2*pi*fc*tt0)
let s1 = sin(2*pi*fc*tt0)
let c2 = cos(4*pi*fc*tt0)
let s2 = sin(4*pi*fc*tt0)
let h1 = 2*sqrt(mean(syn*c1)^2 + mean(syn*s1)^2)
let h2 = 2*sqrt(mean(syn*c2)^2 + mean(syn*s2)^2)
let lo1 = 0.3
let lo2 = 0.7
let wa = (lo1 + lo2 - abs(lo1 - lo2))/2
let wb = (lo2 + lo1 - abs(lo2 - lo1))/2
echo "selftest: h1 = $&h1 (0.5) h2 = $&h2 (0.02) worst_of(0.3,0.7) = $&wa worst_of(0.7,0.3) = $&wb"
if abs(h1 - 0.5) > 1e-6 | abs(h2 - 0.02) > 1e-6 | abs(wa - 0.3) > 1e-9 | abs(wb - 0.3) > 1e-9
  echo "FAIL: self-test of the Fourier sum or the worst-of pick"
  set fail = 1
end
let probe = 1e9
let probe = vecmax(v(no_such_node))
if probe < 1e8
  echo "FAIL: self-test: a missing vector gave a value"
  set fail = 1
end

set ci = 0
foreach corner tt ss_cold ss_hot ff_cold
  let cn = $ci + 1
  set ci = "$&cn"
  set c = "$corner[0]"
  echo "corner = $c"
  * [0] ends the variable's name before ".inc"
  circbyline * tap_corners $c
  circbyline .include corner_$c[0].inc
  circbyline .include tap_corners.cir
  circbyline .end
  destroy all
  setplot const
  let okop = 0
  save all @n.xhvbuf.xmfp.nsg13_hv_nmos[ids] @n.xhvbuf.xmfn.nsg13_hv_nmos[ids] @n.xhvbuf.xmkp.nsg13_hv_nmos[ids] @n.xhvbuf.xmkn.nsg13_hv_nmos[ids]

  * ---- operating point, step 0, enabled
  op
  let okop = length(v(b_p))
  if okop < 1
    echo "FAIL: $c operating point did not converge"
    set fail = 1
  end
  let vh = v(vddh)
  let bdc = -1
  let pmw = 1e9
  let bdc = (v(b_p) + v(b_n) - abs(v(b_p) - v(b_n)))/2
  let ifp = @n.xhvbuf.xmfp.nsg13_hv_nmos[ids]
  let ifn = @n.xhvbuf.xmfn.nsg13_hv_nmos[ids]
  let ikp = @n.xhvbuf.xmkp.nsg13_hv_nmos[ids]
  let ifmax = (ifp + ifn + abs(ifp - ifn))/2
  let pmw = -i(vvh)*vh*1e3
  set ifp0 = "$&ifp"
  set ifn0 = "$&ifn"
  set bp0 = "$&v(b_p)"
  set vbx0 = "$&v(vbx)"
  set vdd0 = "$&v(vdd)"
  let ifma = ifmax*1e3
  let ikma = ikp*1e3
  echo "$c[0].vddh_v = $&vh"
  echo "$c[0].x_dc_v = $&v(x_p)"
  echo "$c[0].b_dc_v = $&bdc"
  echo "$c[0].sink_gate_dc_v = $&v(xhvbuf.sk_p)"
  echo "$c[0].vbh_v = $&v(vbh)"
  echo "$c[0].i_follower_dc_ma = $&ifma"
  echo "$c[0].i_sink_dc_ma = $&ikma"
  echo "$c[0].p_vddh_mw = $&pmw"
  if bdc < 0.9
    echo "FAIL: $c b DC below 0.9 V"
    set fail = 1
  end
  if $ci = 1 & pmw > 12
    echo "FAIL: $c hvbuf and references above 12 mW"
    set fail = 1
  end

  * ---- small-signal gain at 915 MHz, EMF for 1.5 V peak per tap pin
  ac lin 1 915e6 915e6
  let emf = 1.5/mag(v(tap_p))
  let gac = mag((v(b_p) - v(b_n))/(v(x_p) - v(x_n)))
  let xpk = emf*mag(v(x_p))
  set emf0 = "$&emf"
  set gac0 = "$&gac"
  echo "$c[0].x_pk_v = $&xpk"
  echo "$c[0].gain_ac = $&gac"

  * ---- output impedance: polyphase links open, taps at AC 0 behind 50 ohm
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @izp[acmag] = 1
  alter @izn[acmag] = 1
  alter @izn[acphase] = 180
  alter rlp = 1e12
  alter rln = 1e12
  ac lin 1 915e6 915e6
  let zm = 1e9
  let zm = mag(v(b_p))
  echo "$c[0].zout_ohm = $&zm"
  if zm > 60
    echo "FAIL: $c output impedance above 60 ohm"
    set fail = 1
  end
  alter rlp = 1m
  alter rln = 1m
  alter @izp[acmag] = 0
  alter @izn[acmag] = 0
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1

  * ---- transients: step 0 (measured), step 0 at 1/50 amplitude (the measurement's own floor),
  * step 31, step 0 disabled; ratings from each
  foreach run 1 2 3 4
    if $run = 3
      foreach v vd0 vd1 vd2 vd3 vd4
        alter $v dc = $vdd0
      end
      ac lin 1 915e6 915e6
      let emf = 1.5/mag(v(tap_p))
      set emf0 = "$&emf"
    end
    if $run = 4
      foreach v vd0 vd1 vd2 vd3 vd4
        alter $v dc = 0
      end
      alter rvbhoff = 1
      setplot const
      op
      let ikmax = 1e9
      let ikp = @n.xhvbuf.xmkp.nsg13_hv_nmos[ids]
      let ikn = @n.xhvbuf.xmkn.nsg13_hv_nmos[ids]
      let ikmax = (ikp + ikn + abs(ikp - ikn))/2*1e6
      echo "$c[0].off_i_sink_ua = $&ikmax"
      if ikmax > 10
        echo "FAIL: $c sinks not off with vbh at vss"
        set fail = 1
      end
      set bp0 = "$&v(b_p)"
      ac lin 1 915e6 915e6
      let emf = 1.5/mag(v(tap_p))
      set emf0 = "$&emf"
    end
    if $run = 2
      let emf = $emf0/50
    else
      let emf = $emf0
    end
    alter @vtp[sin] = [ 0 $&emf 915e6 ]
    alter @vtn[sin] = [ 0 -$&emf 915e6 ]
    * settle 40 periods, then measure 20. ngspice keeps one largest step over a run: a coarse step
    * while settling (period/16) moved b's amplitude by 0.4%, so the whole run takes period/64.
    if $run < 3
      let nset = 40
    else
      let nset = 20
    end
    let t1 = nset*per
    let t2 = (nset + 20)*per
    let tstep = per/64
    set t1s = "$&t1"
    set t2s = "$&t2"
    tran $&tstep $&t2
    linearize
    let bp_err = abs(v(b_p)[0] - $bp0)
    if $run = 4
      let bp_err = 0
    end
    let bx_err = abs(v(vbx)[0] - $vbx0)
    if bp_err > 1e-3 | bx_err > 1e-3
      echo "FAIL: $c run $run transient did not start from the operating point"
      set fail = 1
    end
    let tw = time - $t1s
    let win = (time ge $t1s)*(time lt $t2s - per/128)
    let nw = mean(win)
    let tappk = 0
    let tappk = vecmax(abs(v(tap_p))*win)
    if $run <> 2 & abs(tappk - 1.5) > 0.03
      echo "FAIL: $c run $run tap not at 1.5 V peak"
      set fail = 1
    end
    if $run = 2
      let c1 = win*cos(2*pi*fc*tw)
      let s1 = win*sin(2*pi*fc*tw)
      let xd = v(x_p) - v(x_n)
      let bd = v(b_p) - v(b_n)
      let hx = 2/nw*sqrt(mean(xd*c1)^2 + mean(xd*s1)^2)
      let hb = 2/nw*sqrt(mean(bd*c1)^2 + mean(bd*s1)^2)
      let gfl = 1e9
      let gfl = (hb/hx/$gac0 - 1)*100
      echo "$c[0].gain_error_floor_pct = $&gfl"
      if abs(gfl) > 0.05
        echo "FAIL: $c transient gain at 1/50 amplitude off the .ac gain by more than 0.05%"
        set fail = 1
      end
    end
    if $run = 1
      let c1 = win*cos(2*pi*fc*tw)
      let s1 = win*sin(2*pi*fc*tw)
      let c2 = win*cos(4*pi*fc*tw)
      let s2 = win*sin(4*pi*fc*tw)
      let xd = v(x_p) - v(x_n)
      let bd = v(b_p) - v(b_n)
      let hx = 2/nw*sqrt(mean(xd*c1)^2 + mean(xd*s1)^2)
      let hb = 2/nw*sqrt(mean(bd*c1)^2 + mean(bd*s1)^2)
      let hbp1 = 2/nw*sqrt(mean(v(b_p)*c1)^2 + mean(v(b_p)*s1)^2)
      let hbp2 = 2/nw*sqrt(mean(v(b_p)*c2)^2 + mean(v(b_p)*s2)^2)
      let hbn1 = 2/nw*sqrt(mean(v(b_n)*c1)^2 + mean(v(b_n)*s1)^2)
      let hbn2 = 2/nw*sqrt(mean(v(b_n)*c2)^2 + mean(v(b_n)*s2)^2)
      let hd2p = hbp2/hbp1*100
      let hd2n = hbn2/hbn1*100
      let hd2 = (hd2p + hd2n + abs(hd2p - hd2n))/2
      let gls = hb/hx
      let gerr = 1e9
      let rmin = -1
      let gerr = (gls/$gac0 - 1)*100
      let ifp = @n.xhvbuf.xmfp.nsg13_hv_nmos[ids]
      let ifn = @n.xhvbuf.xmfn.nsg13_hv_nmos[ids]
      let rp = vecmin(ifp*win + (1 - win))/$ifp0
      let rn = vecmin(ifn*win + (1 - win))/$ifn0
      let rmin = (rp + rn - abs(rp - rn))/2
      let ikp = @n.xhvbuf.xmkp.nsg13_hv_nmos[ids]
      let ikpk = vecmax(ikp*win)*1e3
      let bmin = vecmin(v(b_p)*win + 10*(1 - win))
      let bavg = mean(v(b_p)*win)/nw
      let xpk = hx/2
      echo "$c[0].tran_tap_pk_v = $&tappk"
      echo "$c[0].tran_x_pk_v = $&xpk"
      echo "$c[0].tran_b_pk_v = $&hbp1"
      echo "$c[0].gain_tran = $&gls"
      echo "$c[0].gain_error_pct = $&gerr"
      echo "$c[0].hvbuf_imin_ratio = $&rmin"
      echo "$c[0].b_hd2_pct = $&hd2"
      echo "$c[0].b_min_v = $&bmin"
      echo "$c[0].b_avg_v = $&bavg"
      echo "$c[0].i_sink_pk_ma = $&ikpk"
      if rmin < 0.3
        echo "FAIL: $c follower current below 30% of its DC"
        set fail = 1
      end
      if abs(gerr) > 0.5
        echo "FAIL: $c large-signal gain off the .ac gain by more than 0.5%"
        set fail = 1
      end
    end
    if $run = 4
      let ikp = @n.xhvbuf.xmkp.nsg13_hv_nmos[ids]
      let ikn = @n.xhvbuf.xmkn.nsg13_hv_nmos[ids]
      let ik = (vecmax(ikp) + vecmax(ikn) + abs(vecmax(ikp) - vecmax(ikn)))/2*1e6
      echo "$c[0].off_tran_i_sink_pk_ua = $&ik"
    end

    * ---- ratings: largest voltage between two terminals of each hv device over the whole run
    set rl = ( on_step0 on_step0_small on_step31 off_step0 )
    set rn = "$rl[$run]"
    set devs = ( Mfp Mfn Mkp Mkn Mr )
    foreach d 1 2 3 4 5
      set dev = "$devs[$d]"
      if $d = 1
        set pl = ( v(vddh)-v(x_p) v(vddh)-v(b_p) v(x_p)-v(b_p) v(x_p) v(b_p) )
      end
      if $d = 2
        set pl = ( v(vddh)-v(x_n) v(vddh)-v(b_n) v(x_n)-v(b_n) v(x_n) v(b_n) )
      end
      if $d = 3
        set pl = ( v(b_p)-v(xhvbuf.sk_p) v(b_p) v(xhvbuf.sk_p) )
      end
      if $d = 4
        set pl = ( v(b_n)-v(xhvbuf.sk_n) v(b_n) v(xhvbuf.sk_n) )
      end
      if $d = 5
        set pl = ( v(vbx)-v(xbias.vs) v(vbx) v(xbias.vs) )
      end
      let worst = 0
      foreach p $pl
        let t = 1e9
        let t = vecmax(abs($p))
        if t > 1e8
          echo "FAIL: $c $rn $p not measured"
          set fail = 1
        end
        if t > worst
          let worst = t
          set wp = "$p"
        end
      end
      echo "$c[0].$rn[0].$dev[0]_vmax_v = $&worst ($wp)"
      if worst > 3.4
        echo "FAIL: $c $rn $dev above 3.4 V between terminals not both on a rail"
        set fail = 1
      end
    end
    let rail = 1e9
    let rail = vecmax(abs(v(vddh)))
    echo "$c[0].$rn[0].rail_vmax_v = $&rail (follower drain to bulk)"
    if rail > 3.6 + 1e-6
      echo "FAIL: $c $rn follower drain to bulk above 3.6 V"
      set fail = 1
    end
  end
  alter rvbhoff = 1e12
  remcirc
end
if $fail = 1
  echo "tap_corners: FAIL"
else
  echo "tap_corners: all checks pass"
end
.endc
.end
