* solsic_core: receive front end of a UHF RFID reader, IHP SG13G2
* The kit has no simulation model for its centre-tapped inductor; the project's stands in.
.include inductor3.spice

.subckt solsic_core vdd vddh vss rx_p rx_n out_p out_n tap_p tap_n ibias sic_en
+ dstep0 dstep1 dstep2 dstep3 dstep4
+ i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5

* Loop-break probes of the LNA's shunt feedback: the feedback resistor's input end (fb) meets the
* gate (rx) through a 0 V source, so the stability bench can inject in series at each half
* (double injection) without a second copy of this netlist. DC 0, AC 0: no effect in the product.
Vfbp fb_p rx_p dc 0 ac 0
Vfbn fb_n rx_n dc 0 ac 0

* LNA, and the VM's DC into out through a centre-tapped inductor held by a common-mode loop. The
* loop's amplifier output (cmd) meets the feed's gate (cmg) through a 0 V probe, for the same reason.
xlna rx_p rx_n fb_p fb_n out_p out_n vbp vdd vss lna
Vcmg cmd cmg dc 0 ac 0
Icmg 0 cmg dc 0 ac 0
xcmfeed out_p out_n vbp vdd vss cmd cmg cmfeed

* Canceller path: divider (node x), hv follower (b), polyphase with step-down (VM gates), VM into out.
xcdiv tap_p tap_n x_p x_n dstep0 dstep1 dstep2 dstep3 dstep4 vbx vgr vdd vss cdiv
xhvbuf x_p x_n b_p b_n vbh vddh vss hvbuf
xppf b_p b_n gi_p gi_n gq_p gq_n vcm vss ppf
xvm gi_p gi_n gq_p gq_n out_p out_n
+ i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 vbnf vbnh vdd vss vm

* References; sic_en gates the VM tails and the hv sinks, never vbx or vgr
xbias ibias sic_en vbp ivm vbh vbx vgr vdd vddh vss bias
xvmbias ivm sic_en vbnf vbnh vcm vdd vss vmbias
.ends solsic_core
