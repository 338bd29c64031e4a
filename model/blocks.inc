* Block decks of the model's large-signal and noise terms: the LNA and the canceller path apart
* Both outputs are held at the whole core's operating point through 0 V sense sources, so that each
* block's current into out is read alone; the VM is one unit of each axis with m = 63 (full code).

.include design/offcore/coil.spice

.param frf=915e6 vrx=0 arx=0 vtap=0 atap=0 ibias=100u vop=0.6 von=0.6
.param sic=1

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Ibias 0 nib {ibias}
Rib nib ibias 50
Vsic sic_en 0 {sic*vdd}

* RX port halves as the whole core's harness has them
Vrxp erxp 0 dc 0 ac {arx} 0 sin(0 {vrx} {frf} 0 0 0)
Rsp erxp portp 50
Cblkp portp blkp 47p
Xcoilp blkp rx_p coil
Vrxn erxn 0 dc 0 ac {arx} 180 sin(0 {vrx} {frf} 0 0 180)
Rsn erxn portn 50
Cblkn portn blkn 47p
Xcoiln blkn rx_n coil

* LNA with its common-mode loop, out held
Vfbp fb_p rx_p 0
Vfbn fb_n rx_n 0
xlna rx_p rx_n fb_p fb_n out_p out_n vbp vdd vss lna
Vcmg cmd cmg 0
xcmfeed out_p out_n vbp vdd vss cmd cmg cmfeed
Vlnap out_p holdp 0
Vlnan out_n holdn 0
Vholdp holdp 0 {vop}
Vholdn holdn 0 {von}

* the held currents as voltages for .noise (1 V per A)
Hlnap nlp 0 Vlnap 1
Hlnan nln 0 Vlnan 1

* Tap halves into the path at step 0
Vtapp etapp 0 dc 0 ac {atap} 0 sin(0 {vtap} {frf} 0 0 0)
Rtapp etapp tap_p 50
Vtapn etapn 0 dc 0 ac {atap} 180 sin(0 {vtap} {frf} 0 0 180)
Rtapn etapn tap_n 50
xcdiv tap_p tap_n x_p x_n 0 0 0 0 0 vbx vgr vdd vss cdiv
xhvbuf x_p x_n b_p b_n vbh vddh vss hvbuf
xppf b_p b_n gi_p gi_n gq_p gq_n vcm vss ppf

* VM at full code on both axes, positive signs: one slice control and 63 units per axis
xci vdd 0 vbnf vbnh i_ts i_tc vdd vss vm_slice_ctl
xui gi_p gi_n vm_p vm_n i_ts i_tc vss vm_unit m=63
xcq vdd 0 vbnf vbnh q_ts q_tc vdd vss vm_slice_ctl
xuq gq_p gq_n vm_p vm_n q_ts q_tc vss vm_unit m=63
Vvmp vm_p holdp 0
Vvmn vm_n holdn 0

* References
xbias ibias sic_en vbp ivm vbh vbx vgr vdd vddh vss bias
xvmbias ivm sic_en vbnf vbnh vcm vdd vss vmbias
Vvss vss 0 0
