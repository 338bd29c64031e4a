* solsic_core: receive front end of a UHF RFID reader, IHP SG13G2.
* Hand-written level above the six xschem leaf cells (lna cdiv hvbuf ppf vm bias), whose netlists
* make builds into build/netlist/. Ports as in the architecture's port table:
*   vdd 1.08-1.32 V, vddh 3.0-3.6 V, vss; rx_p/rx_n from the matching coils (DC from the LNA);
*   out_p/out_n to the next stage (CM 0.6-0.8 V); tap_p/tap_n 1.5 V peak per side, DC 0 (AC-coupled
*   inside cdiv); ibias 100 uA into the pin; sic_en, dstep0..4 (0 = least attenuation),
*   i_sgn i_mag0..5, q_sgn q_mag0..5: static CMOS pins in the vdd domain (mag0 is the LSB).
.subckt solsic_core vdd vddh vss rx_p rx_n out_p out_n tap_p tap_n ibias sic_en
+ dstep0 dstep1 dstep2 dstep3 dstep4
+ i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5

* Loop-break probes of the LNA's shunt feedback: the feedback resistor's input end (fb) meets the
* gate (rx) through a 0 V source, so the stability bench can inject in series at each half
* (double injection) without a second copy of this netlist. DC 0, AC 0: no effect in the product.
Vfbp fb_p rx_p dc 0 ac 0
Vfbn fb_n rx_n dc 0 ac 0

* LNA: two current-reuse halves with shunt feedback; the VM's DC feed lives beside it (vbf).
xlna rx_p rx_n fb_p fb_n out_p out_n vbp vbf vdd vss lna

* Canceller path: divider (node x), hv follower (b), polyphase with step-down (VM gates), VM into out.
xcdiv tap_p tap_n x_p x_n dstep0 dstep1 dstep2 dstep3 dstep4 vbx vgr vdd vss cdiv
xhvbuf x_p x_n b_p b_n vbh vddh vss hvbuf
xppf b_p b_n gi_p gi_n gq_p gq_n vcm vss ppf
xvm gi_p gi_n gq_p gq_n out_p out_n
+ i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 vbnf vbnh vdd vss vm

* References from ibias (lv) and from vddh alone (vbx, vgr); sic_en gates the VM tails, the feed
* and the hv sinks, never vbx or vgr (design-review R5).
xbias ibias sic_en vbp vbf vbnf vbnh vcm vbh vbx vgr vdd vddh vss bias
.ends solsic_core
