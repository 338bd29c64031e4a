* lna_tt: quick block bench of the LNA at tt (vdd 1.2 V, 27 C), schematic netlist as written.
* Run from benches/blocks:  ngspice -b lna_tt.sp -o ../../build/run_lna/lna_tt.log
* RX port: one differential EMF vin (ac 1 = 1 V differential) split by ideal E sources into two
* 50 ohm halves in antiphase (100 ohm differential); each half is DC-blocked by an ideal 1 uF (the
* LNA input sits at ~0.65 V DC), then the coil (design/offcore/coil.spice) to rx_x. fb_x tied to
* rx_x through 0 V sources (the double-injection probe of the stability check sits on side p).
* Loads per side: nextstage_load (200 fF || 10 kohm to an ideal 0.65 V AC ground) and an ideal
* 0.9 pF to vss standing in for the VM's drain load (an estimate from the architecture, Blocks; it was meant
* to cover the feed's drain too, which is simulated here as transistors, so the bench counts the
* feed's ~1.2 pF twice: pessimistic).
* Stand-ins for the references that `bias` will hold (ideal currents into the kit's devices):
*   vbp: diode sg13_lv_pmos 1 x 7u/0.35u (one finger of the LNA PMOS, 40:1) carrying 90 uA
*   vbf: diode sg13_lv_pmos 2 x 10u/1u (two fingers of the feed, 96:1) carrying ibf, set below for
*        13.0 mA per feed at tt (137.3 uA); "feed off" ties vbf to vdd through 1 ohm and sets ibf to 0
* VM stand-in: an ideal 13 mA DC sink per side from out_x (noiseless), on only with the feed.
.include corner_tt.inc
.include ../../build/netlist/lna.spice
.include ../../design/offcore/coil.spice
.include ../../design/offcore/nextstage_load.spice
.param ibf=137.3u
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
* ---- RX port
vin emf 0 dc 0 ac 1
ep ep 0 emf 0 0.5
en en 0 emf 0 -0.5
rsp ep bp 50
rsn en bn 50
cbkp bp sp 1u
cbkn bn sn 1u
vip sp sp1 0
vin_n sn sn1 0
xcoilp sp1 rx_p coil
xcoiln sn1 rx_n coil
* ---- the cell; fb_p reaches rx_p through the probe (vz: voltage, iz: current injection)
x1 rx_p rx_n fb_p fb_n out_p out_n vbp vbf vdd vss lna
vz rx_p fb_p dc 0 ac 0
iz 0 fb_p dc 0 ac 0
vfbn fb_n rx_n 0
* ---- references
xrp vbp vbp vdd vdd sg13_lv_pmos w=7u l=0.35u ng=1 m=1
ibp vbp 0 90u
xrf vbf vbf vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=1
ibfs vbf 0 {ibf}
rfoff vbf vdd 1e12
* ---- loads, VM stand-in, AC shorts for the Norton current (1e-18 F = open until altered)
xldp out_p acg nextstage_load
xldn out_n acg nextstage_load
vacg acg 0 0.65
cvmp out_p 0 0.9p
cvmn out_n 0 0.9p
isinkp out_p 0 13m
isinkn out_n 0 13m
cshp out_p shp 1e-18
cshn out_n shn 1e-18
vshp shp 0 0
vshn shn 0 0
* Norton noise current of side p (V per A = 1): noise output for the out-shorted runs
hnp hnp 0 vshp 1
.control
set num_threads=1
* EMF of the RX port at -20 dBm available: 2 sqrt(2 x 100 ohm x 10 uW) = 89.4 mV peak differential
* ===================== state A: canceller on (feed on, 13 mA sinks stand in for the VM) ==========
op
set p_opa = $curplot
let ok_op_a = length(v(out_p))
print v(out_p) v(out_n) v(rx_p) v(vbp) v(vbf)
let i_n = @n.x1.xmnp.nsg13_lv_nmos[ids]
let i_p = @n.x1.xmpp.nsg13_lv_pmos[ids]
let i_f = @n.x1.xmfp.nsg13_lv_pmos[ids]
let gm_n = @n.x1.xmnp.nsg13_lv_nmos[gm]
let gm_p = @n.x1.xmpp.nsg13_lv_pmos[gm]
let gds_f = @n.x1.xmfp.nsg13_lv_pmos[gds]
let gm_f = @n.x1.xmfp.nsg13_lv_pmos[gm]
let vdss_f = @n.x1.xmfp.nsg13_lv_pmos[vdss]
let vsd_f = v(vdd) - v(out_p)
ac lin 21 860e6 960e6
set p_aca = $curplot
let gdb = db(2*(v(out_p)-v(out_n)))
let zd = (v(sp)-v(sn))/i(vip)
let s11 = db(abs((zd-100)/(zd+100)))
print gdb s11
alter cshp = 1
alter cshn = 1
ac lin 21 860e6 960e6
set p_ina = $curplot
let inorton = 0.08944*mag(i(vshp))
noise v(hnp) vin lin 1 915e6 915e6 1
set p_nza = $curplot
let n_tot = onoise_spectrum
let n_feed = onoise_n.x1.xmfp.nsg13_lv_pmos
let n_fref = onoise_n.xrf.nsg13_lv_pmos
alter cshp = 1e-18
alter cshn = 1e-18
* ===================== state B: canceller off (vbf at vdd, feeds off, no sink) ===================
alter rfoff = 1
alter ibfs dc = 0
alter isinkp dc = 0
alter isinkn dc = 0
op
set p_opb = $curplot
let ok_op_b = length(v(out_p))
let i_n = @n.x1.xmnp.nsg13_lv_nmos[ids]
let i_p = @n.x1.xmpp.nsg13_lv_pmos[ids]
let i_f = @n.x1.xmfp.nsg13_lv_pmos[ids]
let gm_n = @n.x1.xmnp.nsg13_lv_nmos[gm]
let gm_p = @n.x1.xmpp.nsg13_lv_pmos[gm]
* supply current of the cell alone: vdd current less the two reference diodes' (ideal sinks are off)
let i_cell = -i(vdd) - 90u
ac lin 21 860e6 960e6
set p_acb = $curplot
let gdb = db(2*(v(out_p)-v(out_n)))
let zd = (v(sp)-v(sn))/i(vip)
let s11 = db(abs((zd-100)/(zd+100)))
print gdb s11
noise v(out_p,out_n) vin lin 3 860e6 960e6
* the density curves are in the plot before the integrated one that noise leaves current
setplot previous
set p_nfb = $curplot
let nf = 10*log10(inoise_spectrum^2/(1.65745e-20*100))
print nf
alter cshp = 1
alter cshn = 1
ac lin 21 860e6 960e6
set p_inb = $curplot
let inorton = 0.08944*mag(i(vshp))
noise v(hnp) vin lin 1 915e6 915e6 1
set p_nzb = $curplot
let n_tot = onoise_spectrum
alter cshp = 1e-18
alter cshn = 1e-18
* ---- stability, state B: double injection at fb_p (the loop of side p; the halves share no
* signal node, so side n is the same loop). T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(fb_p)/v(rx_p)
* with vz driving, Ti = i(into RF side)/i(into gate side) with iz driving.
alter vin acmag = 0
alter vz acmag = 1
ac dec 40 10e6 20e9
set p_st1 = $curplot
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 10e6 20e9
set p_st2 = $curplot
alter iz acmag = 0
alter vin acmag = 1
let tv = -{$p_st1}.v(fb_p)/{$p_st1}.v(rx_p)
let ib = -i(vz)
let ti = (1 - ib)/ib
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
let k = 1
let pm_min = 180
let ncross = 0
while k < length(tmag)
  if (tmag[k-1] - 1)*(tmag[k] - 1) <= 0
    let ph = tph[k]
    let pmk = 180 - abs(ph - 360*floor((ph+180)/360))
    let ncross = ncross + 1
    let fk = frequency[k]
    print fk pmk
    if pmk < pm_min
      let pm_min = pmk
    end
  end
  let k = k + 1
end
let t_10meg = tmag[0]
* ===================== figures =====================
let op_on = {$p_opa}.ok_op_a
let op_off = {$p_opb}.ok_op_b
let out_dc_off_v = {$p_opb}.v(out_p)
let out_dc_on_v = {$p_opa}.v(out_p)
let i_cell_off_ma = 1000*{$p_opb}.i_cell
let i_nmos_off_ma = 1000*{$p_opb}.i_n
let i_pmos_off_ma = 1000*{$p_opb}.i_p
let i_nmos_on_ma = 1000*{$p_opa}.i_n
let i_feed_on_ma = 1000*{$p_opa}.i_f
let gm_n_ms = 1000*{$p_opb}.gm_n
let gm_p_ms = 1000*{$p_opb}.gm_p
let g_m_ms = gm_n_ms + gm_p_ms
let feed_gds_ms = 1000*{$p_opa}.gds_f
let feed_gm_ms = 1000*{$p_opa}.gm_f
let feed_vdsat_v = {$p_opa}.vdss_f
let feed_vsd_v = {$p_opa}.vsd_f
let gain_min_db_off = vecmin({$p_acb}.gdb)
let gain_min_db_on = vecmin({$p_aca}.gdb)
let gain_step_db = vecmax(abs({$p_aca}.gdb - {$p_acb}.gdb))
let s11_max_db_off = vecmax({$p_acb}.s11)
let s11_max_db_on = vecmax({$p_aca}.s11)
let i_norton_ma_off = 1000*vecmax({$p_inb}.inorton)
let i_norton_ma_on = 1000*vecmax({$p_ina}.inorton)
let nf_max_db_off = vecmax({$p_nfb}.nf)
* Norton noise currents at out (out shorted), 915 MHz, per side, pA/sqrt(Hz)
let nz_lna_pa = 1e12*{$p_nzb}.n_tot
let nz_feed_pa = 1e12*{$p_nza}.n_feed
let nz_feedref_pa = 1e12*{$p_nza}.n_fref
let feed_share = (nz_feed_pa/nz_lna_pa)^2
let feedref_share = (nz_feedref_pa/nz_lna_pa)^2
echo
echo ==== lna_tt figures (tt, vdd 1.2 V, 27 C, netlist build/netlist/lna.spice from design/lna.sch) ====
print op_on op_off out_dc_off_v out_dc_on_v i_cell_off_ma i_nmos_off_ma i_pmos_off_ma i_nmos_on_ma i_feed_on_ma
print gm_n_ms gm_p_ms g_m_ms feed_gds_ms feed_gm_ms feed_vdsat_v feed_vsd_v
print gain_min_db_off gain_min_db_on gain_step_db s11_max_db_off s11_max_db_on
print i_norton_ma_off i_norton_ma_on nf_max_db_off
print nz_lna_pa nz_feed_pa nz_feedref_pa feed_share feedref_share
print pm_min ncross t_10meg
.endc
.end
