* core_corner: the whole core at one corner include: gain, stack margins, tail, Norton current
* core_corner.py writes one copy per corner.
.include corner_tt.inc
.include ../../build/netlist/lna.spice
.include ../../build/netlist/cmfeed.spice
.include ../../build/netlist/cdiv.spice
.include ../../build/netlist/hvbuf.spice
.include ../../build/netlist/ppf.spice
.include ../../build/netlist/vm.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/vmbias.spice
.include ../../design/solsic_core.spice
.include ../harness.inc
.option method=gear reltol=1e-4 rshunt=1e12
.param arx=1
Vshp out_p nshp 0
Cshp nshp 0 {cshort}
Vshn out_n nshn 0
Cshn nshn 0 {cshort}
.param cshort=1e-18
.control
set noaskquit

* gain, canceller disabled
alterparam sic=0
reset
ac lin 11 860meg 960meg
let gdis = vecmin(db(abs(v(out_p)-v(out_n))))
echo "gain_disabled_db = $&gdis"

* gain at full code, and the VM's stack at full code
alterparam sic=1
alterparam icode=63
alterparam qcode=63
reset
ac lin 11 860meg 960meg
let gfull = vecmin(db(abs(v(out_p)-v(out_n))))
echo "gain_full_db = $&gfull"
op
let mp = @n.xcore.xvm.xui0.xm1.nsg13_lv_nmos[vds] - @n.xcore.xvm.xui0.xm1.nsg13_lv_nmos[vdss]
let mt = @n.xcore.xvm.xui0.xm3.nsg13_lv_nmos[vds] - @n.xcore.xvm.xui0.xm3.nsg13_lv_nmos[vdss]
let tail = 63*@n.xcore.xvm.xui0.xm3.nsg13_lv_nmos[ids]*2
let outcm = (v(out_p)+v(out_n))/2
let bdc = v(xcore.b_p)
let ifol = @n.xcore.xhvbuf.xmfp.nsg13_hv_nmos[ids]
let idd = -i(vvdd)
let iddh = -i(vvddh)
echo "vm_pair_margin_full_v = $&mp"
echo "vm_tail_margin_full_v = $&mt"
echo "vm_tail_per_axis_a = $&tail"
echo "out_cm_v = $&outcm"
echo "buffer_out_dc_v = $&bdc"
echo "follower_dc_a = $&ifol"
echo "idd_a = $&idd"
echo "iddh_a = $&iddh"

* Norton current per side at -20 dBm, out AC-shorted, code 0
alterparam icode=0
alterparam qcode=0
alterparam cshort=1e-6
reset
ac lin 11 860meg 960meg
let inorton = vecmax(abs(i(vshp))) * 0.0447214
echo "i_norton_a = $&inorton"
.endc
.end
