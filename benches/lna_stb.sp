lna_stb: loop gains of the LNA halves and of the DC path's common-mode loop by double injection
* T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection at the core's 0 V probe.
* The sweep starts at 10 Hz, below the range the stability row names, so that the common-mode loop's
* dominant pole and the self-bias loop's crossings under 10 MHz are judged too.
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
ac dec 10 10 20g
let tv = -v(xcore.fb_p)/v(rx_p)
alter @v.xcore.vfbp[acmag]=0
alter @iinjp[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vfbp)/(1 + i(v.xcore.vfbp))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata stb_dis_p.txt t
alter @iinjp[acmag]=0
alter @v.xcore.vfbn[acmag]=1
ac dec 10 10 20g
let tv = -v(xcore.fb_n)/v(rx_n)
alter @v.xcore.vfbn[acmag]=0
alter @iinjn[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vfbn)/(1 + i(v.xcore.vfbn))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
wrdata stb_dis_n.txt t
* ---- canceller enabled, full code on both axes
alterparam sic=1
alterparam icode=63
alterparam qcode=63
reset
alter @v.xcore.vfbp[acmag]=1
ac dec 10 10 20g
let tv = -v(xcore.fb_p)/v(rx_p)
alter @v.xcore.vfbp[acmag]=0
alter @iinjp[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vfbp)/(1 + i(v.xcore.vfbp))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
wrdata stb_en_p.txt t
alter @iinjp[acmag]=0
alter @v.xcore.vfbn[acmag]=1
ac dec 10 10 20g
let tv = -v(xcore.fb_n)/v(rx_n)
alter @v.xcore.vfbn[acmag]=0
alter @iinjn[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vfbn)/(1 + i(v.xcore.vfbn))
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
wrdata stb_en_n.txt t
* ---- common-mode loop of the DC path, broken at the feed's gate; enabled, then disabled
alter @iinjn[acmag]=0
alter @v.xcore.vcmg[acmag]=1
ac dec 10 10 20g
let tv = -v(xcore.cmd)/v(xcore.cmg)
alter @v.xcore.vcmg[acmag]=0
alter @i.xcore.icmg[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vcmg)/(1 + i(v.xcore.vcmg))
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
wrdata stb_cm_en.txt t
alterparam sic=0
reset
alter @v.xcore.vcmg[acmag]=1
ac dec 10 10 20g
let tv = -v(xcore.cmd)/v(xcore.cmg)
alter @v.xcore.vcmg[acmag]=0
alter @i.xcore.icmg[acmag]=1
ac dec 10 10 20g
let ti = -i(v.xcore.vcmg)/(1 + i(v.xcore.vcmg))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
wrdata stb_cm_dis.txt t
echo "stb_cases = 6"
.endc
.end
