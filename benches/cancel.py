"""Carrier cancellation at one frequency (benches cancel_860, cancel_915, cancel_960).

Specification, Definitions, Cancellation: -20 dBm at the RX port, 1.5 V peak tap per side,
interference phase against the tap. Until the model exists the divider step and code come from a
trim search over simulated canceller gains at this corner and sample (benches/trim.py). The figure
is the best of the transient at the selected code and .ac at the selected code and +-1 LSB on each
axis; both refer to the canceller enabled at zero magnitude with the same step, interference and tap.
Prints cancel_db, its transient and .ac parts apart, the code, the step and the tap pin amplitude.
"""
import argparse
import math

from solsic_bench import Env, figure, log, fail, read_wrdata, tone, db, rx_emf_peak_per_side
from trim import Trim

SETTLE_PERIODS = 12
MEASURE_PERIODS = 8


def transient(env, name, f, d, i, q, vtap, vrx, phrx):
    T = 1.0 / f
    tstop = (SETTLE_PERIODS + MEASURE_PERIODS) * T
    data = name + ".txt"
    ctl = ("save out_p out_n tap_p\n"
           "tran %g %g 0 %g\n" % (T / 50, tstop, T / 40) +
           "wrdata %s v(out_p) v(out_n) v(tap_p)\n" % data +
           "echo \"RES done 1\"\n")
    params = {"frf": f, "sic": 1, "dstep": d, "icode": i, "qcode": q,
              "vtap": vtap, "vrx": vrx, "phrx": phrx}
    env.run(name, env.deck(name, params, ctl))
    t, (op, on, tp) = read_wrdata(env.dir + "/" + data, 3)
    t0, t1 = SETTLE_PERIODS * T, tstop
    vo = [a - b for a, b in zip(op, on)]
    return tone(t, vo, f, t0, t1), tone(t, tp, f, t0, t1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--freq", type=float, required=True)
    ap.add_argument("--phase", type=float, required=True, help="interference phase against the tap (deg)")
    ap.add_argument("--power", type=float, default=-20.0, help="available interference power (dBm)")
    a = ap.parse_args()
    env = Env()
    name = "c%d" % round(a.freq / 1e6)
    tr = Trim(env, a.freq, a.phase, a.power, name)
    d, i, q = tr.run()
    if not tr.in_range:
        log("%s: the leak is beyond full scale at the least attenuating step; code clipped" % name)
    # .ac at +-1 LSB on each axis (the selected code itself counts only in transient, the stricter
    # reading of the Definitions); the .ac figure at the selected code is printed for reference.
    ac_best = max(tr.cancel_ac(p) for p in tr.plusminus[1:])
    ac_sel = tr.cancel_ac(tr.sel)
    vtap = tr.tap_emf(d)
    phrx = tr.rx_phase(d)
    vrx = rx_emf_peak_per_side(a.power)
    ref_o, ref_pin = transient(env, name + "_tran_ref", a.freq, d, 0, 0, vtap, vrx, phrx)
    sel_o, sel_pin = transient(env, name + "_tran_sel", a.freq, d, i, q, vtap, vrx, phrx)
    tran_db = db(abs(ref_o)) - db(abs(sel_o))
    figure("cancel_db", max(tran_db, ac_best))
    figure("cancel_tran_db", tran_db)
    figure("cancel_ac_db", ac_best)
    figure("cancel_ac_sel_db", ac_sel)
    figure("code_i", i)
    figure("code_q", q)
    figure("dstep", d)
    figure("in_range", 1 if tr.in_range else 0)
    figure("tap_pin_v", abs(sel_pin))
    figure("ref_out_mv", 1e3 * abs(ref_o))
    figure("ac_batches", tr.batches)


if __name__ == "__main__":
    main()
