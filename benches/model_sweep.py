"""Model sweep: the model's own code selection over interference phase, power and frequency."""
import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from solsic_bench import Env, figure, log, fail, rx_emf_peak_per_side  # noqa: E402
from characterise import characterise  # noqa: E402
from icarus import compile_model, picks, ModelError  # noqa: E402
from pick import case  # noqa: E402

FREQS = (860e6, 915e6, 960e6)
PHASES = tuple(range(0, 360, 45))
POWERS = (-35, -30, -25, -20)


def cases():
    """(name, freq, RX EMF, tap pin) for each case, as the model reads them."""
    return [case("f%d_p%d_a%d" % (round(f / 1e6), -p, ph), f, ph, p)
            for f in FREQS for p in POWERS for ph in PHASES]


def cancellation(out0, out):
    """Cancellation (dB): the output at code 0 over the output at the selected code."""
    if not out0 > 0 or not out > 0 or math.isnan(out0) or math.isnan(out):
        fail("model sweep: an output of zero or undefined magnitude")
    return 20 * math.log10(out0 / out)


def least(values):
    """The least of {case: value} and its case."""
    if not values:
        fail("model sweep: no cases")
    for k, v in values.items():
        if v is None or math.isnan(v) or math.isinf(v):
            fail("model sweep: case %s has no value" % k)
    k = min(sorted(values), key=lambda c: values[c])
    return values[k], k


def main():
    env = Env()
    env.guess({"sic": 1})
    params = characterise(env)
    todo = cases()
    try:
        vvp = compile_model(env.dir)
        got = picks(vvp, params, [c for c in todo], env.dir)
    except ModelError as e:
        fail(str(e))
    cancel = {}
    outside = 0
    for name, f, e, _ in todo:
        d, i, q, in_range, out0, out = got[name]
        cancel[name] = cancellation(out0, out)
        outside += 0 if in_range else 1
        log("%s: step %d code %d,%d%s: %.2f dB" % (name, d, i, q, "" if in_range else " (clipped)", cancel[name]))
    worst, key = least(cancel)
    d, i, q, in_range, _, _ = got[key]
    f, e = next((c[1], c[2]) for c in todo if c[0] == key)
    log("worst case %s: step %d code %d,%d" % (key, d, i, q))
    figure("min_cancel_db", worst)
    figure("cases", len(cancel))
    figure("out_of_range", outside)
    figure("worst_freq_mhz", f / 1e6)
    figure("worst_phase_deg", round(math.degrees(cmath.phase(e))) % 360)
    figure("worst_power_dbm", round(20 * math.log10(abs(e) / 2 / rx_emf_peak_per_side(0))))
    figure("worst_dstep", d)
    figure("worst_code_i", i)
    figure("worst_code_q", q)


if __name__ == "__main__":
    main()
