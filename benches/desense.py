"""Gain desensitization of a small tone under a cancelled carrier (bench desense)."""
from solsic_bench import Env, figure, log, read_wrdata, tone, db, rx_emf_peak_per_side
from trim import Trim
from pick import model_pick

F_C, F_T = 920e6, 940e6
PHASE = 160.0
SETTLE_NS = 10.0
WINDOW_NS = 50.0


def run(env, name, d, i, q, vtap, vrx, phrx, vtone):
    t0 = SETTLE_NS * 1e-9
    t1 = t0 + WINDOW_NS * 1e-9
    data = name + ".txt"
    ctl = ("save out_p out_n tap_p\n"
           "tran %.12g %.12g 0 %.12g\n" % (1 / F_T / 50, t1, 1 / F_T / 40) +
           "wrdata %s v(out_p) v(out_n) v(tap_p)\n" % data + "echo \"RES done 1\"\n")
    p = {"frf": F_C, "sic": 1, "dstep": d, "icode": i, "qcode": q, "vtap": vtap, "vrx": vrx,
         "phrx": phrx, "ftone": F_T, "vtone": vtone}
    # KLU for the transient whatever the run's solver (cancel.py)
    env.run(name, env.deck(name, p, ctl, solver="klu"))
    t, (op, on, tp) = read_wrdata(env.dir + "/" + data, 3)
    vo = [a - b for a, b in zip(op, on)]
    return tone(t, vo, F_T, t0, t1), tone(t, vo, F_C, t0, t1), tone(t, tp, F_C, t0, t1)


def main():
    env = Env()
    env.guess({"frf": F_C, "sic": 1})
    tr = Trim(env, F_C, PHASE, -25.0, "ds920")
    d, i, q, _, _ = model_pick(env, F_C, PHASE, -25.0, "ds920")
    tr.calibrate(d)
    vtap = tr.tap_emf(d)
    phrx = tr.rx_phase(d)
    vrx = rx_emf_peak_per_side(-25.0)
    vt = rx_emf_peak_per_side(-60.0)
    clean, _, _ = run(env, "ds_clean", d, i, q, 0.0, 0.0, 0.0, vt)
    loaded, carrier, pin = run(env, "ds_loaded", d, i, q, vtap, vrx, phrx, vt)
    # tone gain: differential output over half the differential tone EMF (vt per side -> vt)
    g_clean = db(abs(clean) / vt)
    g_loaded = db(abs(loaded) / vt)
    figure("tone_gain_clean_db", g_clean)
    figure("tone_gain_loaded_db", g_loaded)
    figure("carrier_residual_mv", 1e3 * abs(carrier))
    figure("tap_pin_v", abs(pin))
    figure("code_i", i)
    figure("code_q", q)
    figure("dstep", d)
    figure("desense_db", g_clean - g_loaded)


if __name__ == "__main__":
    main()
