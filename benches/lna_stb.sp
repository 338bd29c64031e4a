lna_stb: loop gain of each LNA half by double injection at its feedback resistor
* Specification, Definitions, LNA stability: loop gain of each LNA feedback loop by double
* injection at the feedback resistor, 10 MHz to 20 GHz, with source, coil and load connected; the
* phase margin at every unity crossing, the least printed; a loop gain that never reaches unity
* prints 180 and its gain margin. The break is the core's 0 V probe between the feedback
* resistor's end (fb) and the gate (rx): voltage injection through it, current injection into rx.
*   Tv = -v(fb)/v(rx);  Ti = -i(probe)/(1 + i(probe)) with 1 A injected into rx;
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)          (benches/stb_post.py finds the crossings).
* Cases: canceller disabled, and enabled at full code on both axes; half p and half n.
.include design/solsic_core.spice
.include benches/harness.inc
Iinjp 0 rx_p dc 0 ac 0
Iinjn 0 rx_n dc 0 ac 0
.control
set noaskquit
* ---- canceller disabled
alterparam sic=0
reset
alter @v.xcore.vfbp[acmag]=1
ac dec 20 10meg 20g
let tv = -v(xcore.fb_p)/v(rx_p)
alter @v.xcore.vfbp[acmag]=0
alter @iinjp[acmag]=1
ac dec 20 10meg 20g
let ti = -i(v.xcore.vfbp)/(1 + i(v.xcore.vfbp))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata stb_dis_p.txt t
alter @iinjp[acmag]=0
alter @v.xcore.vfbn[acmag]=1
ac dec 20 10meg 20g
let tv = -v(xcore.fb_n)/v(rx_n)
alter @v.xcore.vfbn[acmag]=0
alter @iinjn[acmag]=1
ac dec 20 10meg 20g
let ti = -i(v.xcore.vfbn)/(1 + i(v.xcore.vfbn))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata stb_dis_n.txt t
* ---- canceller enabled, full code on both axes
alterparam sic=1
alterparam icode=63
alterparam qcode=63
reset
alter @v.xcore.vfbp[acmag]=1
ac dec 20 10meg 20g
let tv = -v(xcore.fb_p)/v(rx_p)
alter @v.xcore.vfbp[acmag]=0
alter @iinjp[acmag]=1
ac dec 20 10meg 20g
let ti = -i(v.xcore.vfbp)/(1 + i(v.xcore.vfbp))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
wrdata stb_en_p.txt t
alter @iinjp[acmag]=0
alter @v.xcore.vfbn[acmag]=1
ac dec 20 10meg 20g
let tv = -v(xcore.fb_n)/v(rx_n)
alter @v.xcore.vfbn[acmag]=0
alter @iinjn[acmag]=1
ac dec 20 10meg 20g
let ti = -i(v.xcore.vfbn)/(1 + i(v.xcore.vfbn))
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
wrdata stb_en_n.txt t
echo "stb_cases = 4"
.endc
.end
