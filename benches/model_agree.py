"""Canceller model against the transistors: path gain, tap pins to the LNA output, at hold-out codes."""
import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from solsic_bench import Env, figure, log, fail  # noqa: E402
from characterise import characterise, simulate  # noqa: E402
from icarus import compile_model, gains, ModelError  # noqa: E402

FREQS = (860e6, 915e6, 960e6)

# Twelve codes that the fit never uses, over the divider's steps and all four quadrants
HOLD_OUT = ((0, 47, 22), (2, -53, 31), (5, -19, -60), (8, 40, -45), (11, 9, 57), (14, -61, -6),
            (17, 26, 35), (20, -44, 50), (23, 12, -37), (26, 58, -3), (29, -30, 14), (31, -7, -25))


def difference(g_model, g_tran):
    """Gain difference (dB) and phase difference (deg), model over transistors."""
    if not abs(g_model) > 0 or not abs(g_tran) > 0 or cmath.isnan(g_model) or cmath.isnan(g_tran):
        fail("model agreement: a zero or undefined gain")
    r = g_model / g_tran
    return 20 * math.log10(abs(r)), math.degrees(cmath.phase(r))


def worst(values):
    """The value of largest magnitude among {case: value}, and its case."""
    if not values:
        fail("model agreement: no cases")
    for k, v in values.items():
        if v is None or math.isnan(v) or math.isinf(v):
            fail("model agreement: case %s has no value" % k)
    k = max(sorted(values), key=lambda c: abs(values[c]))
    return values[k], k


def main():
    env = Env()
    env.guess({"sic": 1})
    params = characterise(env)
    freqs, tran, _, _, _ = simulate(env, "model_agree", list(HOLD_OUT))
    try:
        vvp = compile_model(env.dir)
        cases = [("c%d_%d" % (k, round(f / 1e6)), f, d, i, q)
                 for k, (d, i, q) in enumerate(HOLD_OUT) for f in FREQS]
        model = gains(vvp, params, cases, env.dir)
    except ModelError as e:
        fail(str(e))
    gain_db, phase_deg = {}, {}
    for k, (d, i, q) in enumerate(HOLD_OUT):
        for f in FREQS:
            n = [abs(x - f) < 1 for x in freqs]
            if n.count(True) != 1:
                fail("model agreement: %g Hz is not one point of the characterised band" % f)
            name = "c%d_%d" % (k, round(f / 1e6))
            gain_db[name], phase_deg[name] = difference(model[name], tran[k][n.index(True)])
            log("%s: step %d code %d,%d at %d MHz: transistors %.4g at %.2f deg, model %+.4f dB %+.3f deg" % (
                name, d, i, q, f / 1e6, abs(tran[k][n.index(True)]),
                math.degrees(cmath.phase(tran[k][n.index(True)])), gain_db[name], phase_deg[name]))
    g, gk = worst(gain_db)
    p, pk = worst(phase_deg)
    log("worst gain difference at %s, worst phase difference at %s" % (gk, pk))
    figure("gain_err_db", abs(g))
    figure("phase_err_deg", abs(p))
    figure("cases", len(gain_db))


if __name__ == "__main__":
    main()
