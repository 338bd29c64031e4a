lna_ac: LNA gain into the next stage's load, S11, Norton current, gain step with the canceller
* With arx = 1 per side the differential EMF is 2 V, so the gain is |v(out_p) - v(out_n)| / 1 V.
.include design/solsic_core.spice
.include benches/harness.inc
.param arx=1
* Output short for the Norton current: a 0 V probe in series with cshort to ground on each side
* (1e-18 F: open; 1 uF: AC short at RF, the DC point unchanged).
.param cshort=1e-18
Vshp out_p nshp 0
Cshp nshp 0 {cshort}
Vshn out_n nshn 0
Cshn nshn 0 {cshort}
.control
set noaskquit
* -20 dBm available from 100 ohm differential: 44.72 mV peak EMF per side
let emf20 = 0.0447214
* 1: canceller disabled
alterparam sic=0
alterparam icode=0
alterparam qcode=0
reset
ac lin 21 860meg 960meg
let g_dis = abs(v(out_p)-v(out_n))
let zin = (v(portp)-v(portn)) / ((v(etnp)-v(portp))/50)
let s11 = abs((zin-100)/(zin+100))
let s11_dis_max = vecmax(db(s11))
let gdis_min = vecmin(db(g_dis))
let s11_db = db(s11)
wrdata lna_dis.txt db(g_dis) s11_db
* 2: enabled at zero code
alterparam sic=1
reset
ac lin 21 860meg 960meg
let g_en0 = abs(v(out_p)-v(out_n))
let step0 = vecmax(abs(db(g_en0) - db(ac1.g_dis)))
* 3: enabled at full code on both axes (tap source at zero)
alterparam icode=63
alterparam qcode=63
reset
ac lin 21 860meg 960meg
let g_full = abs(v(out_p)-v(out_n))
let zinf = (v(portp)-v(portn)) / ((v(etnp)-v(portp))/50)
let s11f = abs((zinf-100)/(zinf+100))
let s11_full_max = vecmax(db(s11f))
let gfull_min = vecmin(db(g_full))
let s11f_db = db(s11f)
wrdata lna_full.txt db(g_full) s11f_db
let stepf = vecmax(abs(db(g_full) - db(ac1.g_dis)))
let g915 = db(ac1.g_dis[11])
* 4: Norton current, out AC-shorted, canceller enabled at zero code
alterparam icode=0
alterparam qcode=0
alterparam cshort=1e-6
reset
ac lin 21 860meg 960meg
let inorton = vecmax(abs(i(vshp))) * emf20 * 1e3
let gdis_min = ac1.gdis_min
let gfull_min = ac3.gfull_min
let gain_min = gdis_min
if gfull_min < gdis_min
  let gain_min = gfull_min
end
let gstep = ac2.step0
if ac3.stepf > gstep
  let gstep = ac3.stepf
end
let s11max = ac1.s11_dis_max
if ac3.s11_full_max > s11max
  let s11max = ac3.s11_full_max
end
let g915 = ac3.g915
echo "gain_min_db = $&gain_min"
echo "gain_dis_min_db = $&gdis_min"
echo "gain_full_min_db = $&gfull_min"
echo "gain_915_db = $&g915"
echo "gain_step_db = $&gstep"
echo "s11_max_db = $&s11max"
echo "i_norton_ma = $&inorton"
.endc
.end
