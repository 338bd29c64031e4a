power: total supply power at the typical corner, full code, 1.5 V tap, 915 MHz, -20 dBm
.include design/solsic_core.spice
.include benches/harness.inc
.param icode=63 qcode=63 dstep=0 sic=1 frf=915e6 vrx=0.0447214
.control
set noaskquit
alter @vtapp[acmag]=1
alter @vtapn[acmag]=1
ac lin 1 915meg 915meg
let pin = abs(v(tap_p))
let emf = 1.5/pin
echo "tap_emf_v = $&emf"
alterparam vtap = $&emf
reset
tran 20p 13.115n 0 20p
let p = -(v(vdd)*i(vvdd) + v(vddh)*i(vvddh))
let pl = -v(vdd)*i(vvdd)
let ph = -v(vddh)*i(vvddh)
meas tran pavg avg p from=4.3716n to=13.115n
meas tran plv avg pl from=4.3716n to=13.115n
meas tran phv avg ph from=4.3716n to=13.115n
meas tran vpin max v(tap_p) from=4.3716n to=13.115n
let total_mw = pavg*1000
let vdd_mw = plv*1000
let vddh_mw = phv*1000
echo "vdd_mw = $&vdd_mw"
echo "vddh_mw = $&vddh_mw"
echo "tap_pin_peak_v = $&vpin"
echo "total_mw = $&total_mw"
.endc
.end
