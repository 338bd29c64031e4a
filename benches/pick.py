"""The model's code selection for one case, characterised in the bench's own run folder."""
import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from solsic_bench import log, fail, rx_emf_peak_per_side  # noqa: E402
from characterise import characterise  # noqa: E402
from icarus import compile_model, picks, ModelError  # noqa: E402

TAP_PIN = 1.5


def case(name, f, phase_deg, power_dbm):
    """(name, freq, RX EMF, tap pin) as the model reads a case: differential phasors, the RX EMF at
    the interference phase against the tap pins."""
    e = 2 * rx_emf_peak_per_side(power_dbm) * cmath.exp(1j * math.radians(phase_deg))
    return (name, f, e, 2 * TAP_PIN + 0j)


def model_pick(env, f, phase_deg, power_dbm, name):
    """Characterises the model at this corner and sample, then takes its step and code for the
    case; returns the step, the code, whether it lies within full scale, and the model's own
    cancellation at it (dB)."""
    params = characterise(env)
    try:
        vvp = compile_model(env.dir)
        got = picks(vvp, params, [case(name, f, phase_deg, power_dbm)], env.dir)
    except ModelError as e:
        fail(str(e))
    d, i, q, in_range, out0, out = got[name]
    if not out0 > 0 or not out > 0:
        fail("%s: the model's output at code 0 or at its code is not positive" % name)
    predicted = 20 * math.log10(out0 / out)
    log("%s: the model picks step %d code %d,%d%s, %.2f dB by the model"
        % (name, d, i, q, "" if in_range else " (clipped)", predicted))
    return d, i, q, bool(in_range), predicted
