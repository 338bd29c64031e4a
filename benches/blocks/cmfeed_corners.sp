* cmfeed_corners: block bench of `cmfeed` with `lna` at one corner, schematic netlists
* Run through benches/blocks/cmfeed_corners.py, which sets the corner and sums the noise per device.
.include corner_tt.inc
.include ../../build/netlist/lna.spice
.include ../../build/netlist/cmfeed.spice
.include ../../design/inductor3.spice
.include ../../design/offcore/coil.spice
.include ../../design/offcore/nextstage_load.spice
.option method=gear reltol=1e-4

* supplies: the cell's vdd apart, so that i(vddc) is the cell's own current
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vddc vddc 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vramp ramp 0 dc 1 pwl(0 0 1u 1)

* RX port, 100 ohm differential, DC-blocked 50 ohm halves into the coil
vin emf 0 dc 0 ac 1
ep ep 0 emf 0 0.5
en en 0 emf 0 -0.5
rsp ep bp 50
rsn en bn 50
cbkp bp sp 47p
cbkn bn sn 47p
xcoilp sp rx_p coil
xcoiln sn rx_n coil

* the cells; cmd meets cmg through the double-injection probe of the CM loop (vz, iz)
x1 rx_p rx_n rx_p rx_n out_p out_n vbp vdd vss lna
x2 out_p out_n vbp vddc vss cmd cmg cmfeed
vz cmd cmg dc 0 ac 0
iz 0 cmg dc 0 ac 0

* vbp stand-in: ideal 90 uA into one finger of the LNA PMOS, diode-connected
xrp vbp vbp vdd vdd sg13_lv_pmos w=7u l=0.35u ng=1 m=1
ibp vbp 0 dc 90u pwl(0 0 1u 90u)

* next stage's load to an AC ground at out's DC (set after the first operating point)
xldp out_p acg nextstage_load
xldn out_n acg nextstage_load
eacg acg 0 ramp 0 0.6

* VM stand-in per side: DC sink v(vmc) amperes with 0.2 V of compliance (ideal above it),
* 1.45 pF, and 400 ohm to an AC ground through 1 F when enabled (1 Tohm when not)
vvmc vmc 0 dc 0
bvmp out_p 0 i = v(vmc)*v(ramp)*min(1, max(0, v(out_p)/0.2))
bvmn out_n 0 i = v(vmc)*v(ramp)*min(1, max(0, v(out_n)/0.2))
cvmp out_p 0 1.45p
cvmn out_n 0 1.45p
rvmp out_p avp 1e12
rvmn out_n avn 1e12
cavp avp 0 1
cavn avn 0 1

* differential test current for the tank's resonance
iinp 0 out_p dc 0 ac 0
iinn out_n 0 dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
set wr_singlescale

* ---- operating points: VM sink 0, then 13 mA per side
op
let vo_0 = (v(out_p) + v(out_n))/2
alter @eacg[gain] = $&vo_0
op
set p_op0 = $curplot
let vo = (v(out_p) + v(out_n))/2
let vd = v(out_p) - v(out_n)
let in = @n.x1.xmnp.nsg13_lv_nmos[ids]
let inn = @n.x1.xmnn.nsg13_lv_nmos[ids]
let ifd = @n.x2.xmf.nsg13_lv_pmos[ids]
let icell = -i(vddc)
let vg = v(cmg)
let vct = v(x2.ct)
let vcm = v(x2.cm)
let vtg = v(cmg)-v(cmg)+v(x2.tg)
let vtail = v(x2.tail)
let itail = @n.x2.xm5.nsg13_lv_nmos[ids]
let gmf = @n.x2.xmf.nsg13_lv_pmos[gm]
print vo vd in inn ifd icell vg vct vcm vtg vtail itail gmf
set vo_ref_off = "$&vo"
set vg_ref_off = "$&vg"

alter vvmc dc = 0.013
op
set p_op13 = $curplot
let vo = (v(out_p) + v(out_n))/2
let vd = v(out_p) - v(out_n)
let in = @n.x1.xmnp.nsg13_lv_nmos[ids]
let inn = @n.x1.xmnn.nsg13_lv_nmos[ids]
let ifd = @n.x2.xmf.nsg13_lv_pmos[ids]
let icell = -i(vddc)
let vg = v(cmg)
let vct = v(x2.ct)
let vcm = v(x2.cm)
let vtg = v(cmg)-v(cmg)+v(x2.tg)
let vtail = v(x2.tail)
let gmf = @n.x2.xmf.nsg13_lv_pmos[gm]
let vdsf = @n.x2.xmf.nsg13_lv_pmos[vds]
print vo vd in inn ifd icell vg vct vcm vtg gmf vdsf
set vo_ref_on = "$&vo"
set vg_ref_on = "$&vg"

* ---- per state: gain, resonance, CM loop (0: VM off, 1: VM on with 13 mA and 400 ohm)
foreach st 0 1
  if $st = 0
    set sfx = off
    alter vvmc dc = 0
    alter rvmp = 1e12
    alter rvmn = 1e12
  else
    set sfx = on
    alter vvmc dc = 0.013
    alter rvmp = 400
    alter rvmn = 400
  end
  ac lin 21 860e6 960e6
  let g = db(2*(v(out_p) - v(out_n)))
  let gain_min_db_$sfx = vecmin(g)
  print gain_min_db_$sfx
  alter vin acmag = 0
  alter iinp acmag = 1
  alter iinn acmag = 1
  ac lin 601 500e6 2e9
  let zph = 180/pi*cph(v(out_p) - v(out_n))
  let k = 1
  let fres = 0
  while k < length(zph)
    if zph[k-1] > 0
      if zph[k] <= 0
        if fres = 0
          let fres = real(frequency[k-1]) + (real(frequency[k]) - real(frequency[k-1]))*zph[k-1]/(zph[k-1] - zph[k])
        end
      end
    end
    let k = k + 1
  end
  let f_res_mhz_$sfx = fres/1e6
  print f_res_mhz_$sfx
  alter iinp acmag = 0
  alter iinn acmag = 0
  alter vz acmag = 1
  ac dec 20 100 1e10
  set p_v = $curplot
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 20 100 1e10
  alter iz acmag = 0
  alter vin acmag = 1
  let tv = -{$p_v}.v(cmd)/{$p_v}.v(cmg)
  let ib = 1 + i(vz)
  let ti = (1 - ib)/ib
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let t_dc_$sfx = tmag[0]
  let pmin = 180
  let fcross = 0
  let k = 1
  while k < length(tmag)
    if (tmag[k-1] - 1)*(tmag[k] - 1) <= 0
      let ph = tph[k]
      let pmk = 180 - abs(ph - 360*floor((ph+180)/360))
      let fk = frequency[k]
      print fk pmk
      if pmk < pmin
        let pmin = pmk
        let fcross = fk
      end
    end
    let k = k + 1
  end
  let pm_deg_$sfx = pmin
  let f_cross_mhz_$sfx = fcross/1e6
  print t_dc_$sfx pm_deg_$sfx f_cross_mhz_$sfx

  noise v(out_p, out_n) vin lin 21 860e6 960e6 1
  setplot previous
  set nfile = noise_{$sfx}.raw
  write $nfile
end

* ---- start-up: vdd, vbp's current and the VM sink ramped from zero in 1 us (400 ohm open)
alter rvmp = 1e12
alter rvmn = 1e12
foreach st 0 1
  if $st = 0
    set sfx = off
    alter vvmc dc = 0
    set vo_ref = $vo_ref_off
    set vg_ref = $vg_ref_off
  else
    set sfx = on
    alter vvmc dc = 0.013
    set vo_ref = $vo_ref_on
    set vg_ref = $vg_ref_on
  end
  tran 1n 4u uic
  let late = time ge 3e-6
  let vo_t = (v(out_p) + v(out_n))/2
  let su_out_mv_$sfx = 1000*vecmax(abs(vo_t - $vo_ref)*late)
  let su_gate_mv_$sfx = 1000*vecmax(abs(v(cmg) - $vg_ref)*late)
  let v_out_max_$sfx = vecmax(v(out_p))
  let v_out_min_$sfx = vecmin(v(out_p))
  let v_ct_max_$sfx = vecmax(v(x2.ct))
  print su_out_mv_$sfx su_gate_mv_$sfx v_out_max_$sfx v_out_min_$sfx v_ct_max_$sfx
end
.endc
.end
