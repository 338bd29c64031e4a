startup: every bias node back at its operating point 3 us after a supply ramp from zero
* Canceller enabled at zero code, least attenuating step, no carrier, no tap.
.include design/solsic_core.spice
.include benches/harness.inc
.control
set noaskquit
op
let ref = vector(21)
let ref[0] = v(rx_p)
let ref[1] = v(rx_n)
let ref[2] = v(out_p)
let ref[3] = v(out_n)
let ref[4] = v(xcore.x_p)
let ref[5] = v(xcore.x_n)
let ref[6] = v(xcore.b_p)
let ref[7] = v(xcore.b_n)
let ref[8] = v(xcore.gi_p)
let ref[9] = v(xcore.gi_n)
let ref[10] = v(xcore.gq_p)
let ref[11] = v(xcore.gq_n)
let ref[12] = v(xcore.vbp)
let ref[13] = v(xcore.ivm)
let ref[14] = v(xcore.vbnf)
let ref[15] = v(xcore.vbnh)
let ref[16] = v(xcore.vcm)
let ref[17] = v(xcore.vbh)
let ref[18] = v(xcore.vbx)
let ref[19] = v(xcore.vgr)
let ref[20] = v(xcore.cmg)
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let idd_op = -i(vvdd)
let iddh_op = -i(vvddh)
alter @vvdd[pwl] = [ 0 0 1u $&vdd_v ]
alter @vvddh[pwl] = [ 0 0 1u $&vddh_v ]
alter @ibias[pwl] = [ 0 0 1u 100u ]
tran 2n 3u 0 5n uic
let n = length(time) - 1
let fin = vector(21)
let fin[0] = v(rx_p)[n]
let fin[1] = v(rx_n)[n]
let fin[2] = v(out_p)[n]
let fin[3] = v(out_n)[n]
let fin[4] = v(xcore.x_p)[n]
let fin[5] = v(xcore.x_n)[n]
let fin[6] = v(xcore.b_p)[n]
let fin[7] = v(xcore.b_n)[n]
let fin[8] = v(xcore.gi_p)[n]
let fin[9] = v(xcore.gi_n)[n]
let fin[10] = v(xcore.gq_p)[n]
let fin[11] = v(xcore.gq_n)[n]
let fin[12] = v(xcore.vbp)[n]
let fin[13] = v(xcore.ivm)[n]
let fin[14] = v(xcore.vbnf)[n]
let fin[15] = v(xcore.vbnh)[n]
let fin[16] = v(xcore.vcm)[n]
let fin[17] = v(xcore.vbh)[n]
let fin[18] = v(xcore.vbx)[n]
let fin[19] = v(xcore.vgr)[n]
let fin[20] = v(xcore.cmg)[n]
let err = abs(fin - op1.ref) * 1000
let maxerr = vecmax(err)
let lna_err = vecmax(err[0,3])
let buf_err = vecmax(err[4,7])
let vm_err = vecmax(err[8,11])
let ref_err = vecmax(err[12,20])
meas tran idd_idle avg i(vvdd) from=2.9u to=3u
meas tran iddh_idle avg i(vvddh) from=2.9u to=3u
let idd_ma = -idd_idle*1000
let iddh_ma = -iddh_idle*1000
let idd_op_ma = op1.idd_op*1000
let iddh_op_ma = op1.iddh_op*1000
let bdc = op1.ref[6]
echo "buffer_out_dc_v = $&bdc"
echo "lna_node_error_mv = $&lna_err"
echo "buffer_node_error_mv = $&buf_err"
echo "vm_gate_error_mv = $&vm_err"
echo "reference_error_mv = $&ref_err"
echo "idd_idle_ma = $&idd_ma"
echo "iddh_idle_ma = $&iddh_ma"
echo "idd_op_ma = $&idd_op_ma"
echo "iddh_op_ma = $&iddh_op_ma"
echo "max_error_mv = $&maxerr"
.endc
.end
