* lna_corners: lna and bias together at one corner, schematic netlists
* lna_corners.py writes one copy per corner; alone it runs at tt.
.include corner_tt.inc
.include ../../build/netlist/lna.spice
.include ../../build/netlist/bias.spice
.include ../../design/offcore/coil.spice
.include ../../design/offcore/nextstage_load.spice
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddl vddl 0 {vdd}
vss vss 0 0
iib 0 nib 100u
rib nib ibias 50
vsic sic_en 0 {vdd}
* ---- RX port
vin emf 0 dc 0 ac 1
ep ep 0 emf 0 0.5
en en 0 emf 0 -0.5
rsp ep bp 50
rsn en bn 50
cbkp bp sp 47p
cbkn bn sn 47p
vip sp sp1 0
vin_n sn sn1 0
xcoilp sp1 rx_p coil
xcoiln sn1 rx_n coil
* ---- the cells
x1 rx_p rx_n fb_p fb_n out_p out_n vbp vdd vss lna
vz rx_p fb_p dc 0 ac 0
iz 0 fb_p dc 0 ac 0
vfbn fb_n rx_n 0
xb ibias sic_en vbp ivm vbh vbx vgr vdd vddh vss bias
* ---- ivm load: diode-connected NMOS replica (or the pin forced through vimf when rimf is low)
vim ivm ivl 0
xml ivl ivl vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vimf imf 0 0.5
rimf imf ivl 1e12
* ---- loads
xldp out_p acg nextstage_load
xldn out_n acg nextstage_load
vacg acg 0 0.65
ccp out_p dp 4p
lcp dp lcpm 20n
rcp lcpm vddl 14.4
cdp dp vss 1.4p
rdp dp vss 5k
ccn out_n dn 4p
lcn dn lcnm 20n
rcn lcnm vddl 14.4
cdn dn vss 1.4p
rdn dn vss 5k
* AC shorts of the outputs for the Norton current (1e-18 F = open until altered)
cshp out_p shp 1e-18
cshn out_n shn 1e-18
vshp shp 0 0
vshn shn 0 0
.control
set noaskquit
* ---- operating point; the next stage's AC ground is set to out's own DC, then again
op
let vo = v(out_p)
alter vacg dc = vo
op
set p_op = $curplot
let vdd_v = v(vdd)
let vddh_v = v(vddh)
set vddv = "$&vdd_v"
set vddhv = "$&vddh_v"
let ok_op = length(v(out_p))
let vbp_op = v(vbp)
let vout_op = v(out_p)
let voutn_op = v(out_n)
let vrx_op = v(rx_p)
let vivm_op = v(ivm)
let ivm_a = i(vim)
let idd_a = -i(vdd)
let iddh_a = -i(vddh)
let i_n = @n.x1.xmnp.nsg13_lv_nmos[ids]
let i_p = @n.x1.xmpp.nsg13_lv_pmos[ids]
let gm_n = @n.x1.xmnp.nsg13_lv_nmos[gm]
let gm_p = @n.x1.xmpp.nsg13_lv_pmos[gm]
let vgn_op = v(xb.vgn)
* every node voltage, for the ratings check of the runner
print all > lna_corners_op_nodes.txt
* ---- ivm compliance: pin forced to 0.5 V and 0.9 V
alter rimf = 1e-3
op
let ivm05 = i(vim)
set p_i05 = $curplot
alter vimf dc = 0.9
op
let ivm09 = i(vim)
set p_i09 = $curplot
alter rimf = 1e12
alter vimf dc = 0.5
* ---- sic_en low: ivm must fall below 1 uA
alter vsic dc = 0
op
let ivm_off = i(vim)
set p_ioff = $curplot
let vbp_off = v(vbp)
alter vsic dc = $vddv
* ---- gain and S11
ac lin 21 860e6 960e6
set p_ac = $curplot
let gdb = db(2*(v(out_p)-v(out_n)))
let zd = (v(sp)-v(sn))/i(vip)
let s11 = db(abs((zd-100)/(zd+100)))
* ---- Norton current per side at -20 dBm (out AC-shorted): EMF 89.44 mV peak differential
alter cshp = 1
alter cshn = 1
ac lin 21 860e6 960e6
set p_in = $curplot
let inorton = 0.08944*mag(i(vshp))
let inorton_n = 0.08944*mag(i(vshn))
alter cshp = 1e-18
alter cshn = 1e-18
* ---- noise figure at 860, 915, 960 MHz: F = total output noise / output noise of rsp and rsn
noise v(out_p,out_n) vin lin 1 860e6 860e6 1
let nf860 = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
set p_n1 = $curplot
noise v(out_p,out_n) vin lin 1 915e6 915e6 1
let nf915 = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
set p_n2 = $curplot
noise v(out_p,out_n) vin lin 1 960e6 960e6 1
let nf960 = 10*log10(onoise_spectrum^2/(onoise_rsp^2 + onoise_rsn^2))
set p_n3 = $curplot
* ---- stability: double injection at fb_p, T = (Tv Ti - 1)/(Tv + Ti + 2)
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
    if pmk < pm_min
      let pm_min = pmk
    end
  end
  let k = k + 1
end
let tmag_max = vecmax(tmag)
let pm_min_deg = pm_min
let n_unity_crossings = ncross
* ---- start-up: vdd, vddh (and the tank's vddl) and ibias ramp from zero in 1 us, every node at zero
alter @vdd[pwl] = [ 0 0 1u $vddv ]
alter @vddl[pwl] = [ 0 0 1u $vddv ]
alter @vddh[pwl] = [ 0 0 1u $vddhv ]
alter @iib[pwl] = [ 0 0 1u 100u ]
tran 1n 3u 0 5n uic
set p_tr = $curplot
let nt = length(time) - 1
let su_vbp_mv = 1000*abs(v(vbp)[nt] - {$p_op}.vbp_op)
let su_ivm_mv = 1000*abs(v(ivm)[nt] - {$p_op}.vivm_op)
let su_outp_mv = 1000*abs(v(out_p)[nt] - {$p_op}.vout_op)
let su_outn_mv = 1000*abs(v(out_n)[nt] - {$p_op}.voutn_op)
let su_rx_mv = 1000*abs(v(rx_p)[nt] - {$p_op}.vrx_op)
let su_t_end_us = 1e6*time[nt]
* ===================== figures =====================
let op_converged = {$p_op}.ok_op
let vdd_v_ = {$p_op}.v(vdd)
let out_dc_v = {$p_op}.vout_op
let vbp_v = {$p_op}.vbp_op
let vgn_v = {$p_op}.vgn_op
let ivm_node_v = {$p_op}.vivm_op
let i_lna_side_ma = 1000*{$p_op}.i_n
let gm_n_ms = 1000*{$p_op}.gm_n
let gm_p_ms = 1000*{$p_op}.gm_p
let g_m_ms = gm_n_ms + gm_p_ms
let idd_ma = 1000*{$p_op}.idd_a
let iddh_ma = 1000*{$p_op}.iddh_a
let p_vdd_mw = idd_ma*vdd_v_
let p_total_mw = p_vdd_mw + iddh_ma*{$p_op}.v(vddh)
let ivm_ua = 1e6*{$p_op}.ivm_a
let ivm_at_0v5_ua = 1e6*{$p_i05}.ivm05
let ivm_at_0v9_ua = 1e6*{$p_i09}.ivm09
let ivm_off_ua = 1e6*{$p_ioff}.ivm_off
let gain_min_db = vecmin({$p_ac}.gdb)
let s11_max_db = vecmax({$p_ac}.s11)
let i_norton_ma = 1000*vecmax({$p_in}.inorton)
let i_norton_915_ma = 1000*{$p_in}.inorton[11]
let i_norton_n_ma = 1000*vecmax({$p_in}.inorton_n)
let nf_860_db = {$p_n1}.nf860
let nf_915_db = {$p_n2}.nf915
let nf_960_db = {$p_n3}.nf960
echo
echo ==== lna_corners figures ====
print op_converged
print vdd_v_
print out_dc_v
print vbp_v
print vgn_v
print ivm_node_v
print i_lna_side_ma
print gm_n_ms
print gm_p_ms
print g_m_ms
print i_norton_ma
print i_norton_915_ma
print i_norton_n_ma
print gain_min_db
print s11_max_db
print nf_860_db
print nf_915_db
print nf_960_db
print idd_ma
print iddh_ma
print p_vdd_mw
print p_total_mw
print ivm_ua
print ivm_at_0v5_ua
print ivm_at_0v9_ua
print ivm_off_ua
let pm_min_deg = {$p_st2}.pm_min_deg
let n_unity_crossings = {$p_st2}.n_unity_crossings
let loop_gain_max = {$p_st2}.tmag_max
print pm_min_deg
print n_unity_crossings
print loop_gain_max
print su_vbp_mv
print su_ivm_mv
print su_outp_mv
print su_outn_mv
print su_rx_mv
print su_t_end_us
.endc
.end
