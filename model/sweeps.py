"""Sweeps of the canceller model too long for CI, written as doc/model-sweeps.md.
Every code at every step, the large-signal curves, and the band over phases and powers."""
import argparse
import cmath
import math
import os
import sys

MODEL = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(MODEL), "benches"))
from icarus import compile_model, gains, outputs, picks, noise_figures, ModelError  # noqa: E402
from solsic_bench import rx_emf_peak_per_side  # noqa: E402
from pick import case  # noqa: E402

FREQS = (860e6, 915e6, 960e6)
STEPS = 32
FULL = 63
BAND = [860e6 + 5e6 * k for k in range(21)]
PHASES = [10.0 * k for k in range(36)]
POWERS = (-35.0, -30.0, -25.0, -20.0)
LNA_POWERS = [-40.0 + 5 * k for k in range(9)]
PATH_PINS = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
LIMIT_DB = 25.0


def half_axis(g, axis, sign):
    """Gains of one half axis relative to code 0, m = 0..63: g maps (i, q) to the path gain."""
    if axis == "i":
        return [g[(sign * m, 0)] - g[(0, 0)] for m in range(FULL + 1)]
    return [g[(0, sign * m)] - g[(0, 0)] for m in range(FULL + 1)]


def linearity(a):
    """Full scale, mean LSB, the largest differential nonlinearity (LSB) and whether each code moves
    the gain forward along the half axis's own direction, for a = gains at m = 0..63."""
    if len(a) != FULL + 1 or not abs(a[-1]) > 0:
        raise ValueError("a half axis needs 64 gains and a nonzero full scale")
    full = a[-1]
    lsb = abs(full) / FULL
    along = full / abs(full)
    dnl, forward = 0.0, True
    for m in range(1, FULL + 1):
        step = a[m] - a[m - 1]
        dnl = max(dnl, abs(abs(step) / lsb - 1))
        if (step / along).real <= 0:
            forward = False
    return abs(full), lsb, dnl, forward


def quadrature(i_full, q_full):
    """Angle from the I axis to the Q axis less 90 deg, wrapped to +-180."""
    d = math.degrees(cmath.phase(q_full / i_full)) - 90.0
    return (d + 180.0) % 360.0 - 180.0


def least(values):
    """The least value of {case: value} and its case; fails on an empty or undefined set."""
    if not values:
        raise ValueError("no cases")
    for k, v in values.items():
        if v is None or math.isnan(v):
            raise ValueError("case %s has no value" % (k,))
    k = min(sorted(values), key=lambda c: values[c])
    return values[k], k


def code_sweep(vvp, params, folder):
    """Per frequency and step: the four half axes' full scale, LSB, DNL and direction, and the
    quadrature error."""
    rows = []
    codes = [(i, q) for i in range(-FULL, FULL + 1) for q in range(-FULL, FULL + 1)]
    for f in FREQS:
        for d in range(STEPS):
            cases = [("c%d_%d" % (i, q), f, d, i, q) for i, q in codes if i == 0 or q == 0]
            got = gains(vvp, params, cases, folder)
            g = {(i, q): got["c%d_%d" % (i, q)] for i, q in codes if i == 0 or q == 0}
            halves = {(ax, s): linearity(half_axis(g, ax, s)) for ax in "iq" for s in (1, -1)}
            quad = quadrature(g[(FULL, 0)] - g[(0, 0)], g[(0, FULL)] - g[(0, 0)])
            rows.append((f, d, halves, quad))
    return rows


def every_code(vvp, params, folder, f):
    """The model's path gain at every code of every step at f: the least and the greatest move
    between two neighbouring codes, over the mean LSB of the axis that moves, over all steps."""
    lo, hi = float("inf"), 0.0
    for d in range(STEPS):
        cases = [("c%d_%d" % (i, q), f, d, i, q) for i in range(-FULL, FULL + 1) for q in range(-FULL, FULL + 1)]
        got = gains(vvp, params, cases, folder)
        g = lambda i, q: got["c%d_%d" % (i, q)]
        lsb_i = abs(g(FULL, 0) - g(0, 0)) / FULL
        lsb_q = abs(g(0, FULL) - g(0, 0)) / FULL
        for a in range(-FULL, FULL + 1):
            for b in range(-FULL, FULL):
                x = abs(g(b + 1, a) - g(b, a)) / lsb_i
                y = abs(g(a, b + 1) - g(a, b)) / lsb_q
                lo, hi = min(lo, x, y), max(hi, x, y)
    return lo, hi


def lna_curve(vvp, params, folder, f):
    """The LNA's output per RX EMF at code 0 against its value at -60 dBm (dB), per power."""
    small = rx_emf_peak_per_side(-60.0) * 2
    cases = [("p%d" % k, f, 1, 0, 0, 0, complex(2 * rx_emf_peak_per_side(p), 0), 0j) for k, p in enumerate(LNA_POWERS)]
    cases.append(("small", f, 1, 0, 0, 0, complex(small, 0), 0j))
    o = outputs(vvp, params, cases, folder)
    h0 = o["small"] / small
    return [(p, 20 * math.log10(abs(o["p%d" % k] / (2 * rx_emf_peak_per_side(p)) / h0)))
            for k, p in enumerate(LNA_POWERS)]


def path_curve(vvp, params, folder, f):
    """The path's output per tap pin at full code, step 0, against its small-signal gain (dB)."""
    cases = [("a%d" % k, f, 1, 0, FULL, FULL, 0j, complex(2 * a, 0)) for k, a in enumerate(PATH_PINS)]
    o = outputs(vvp, params, cases, folder)
    g0 = gains(vvp, params, [("g", f, 0, FULL, FULL)], folder)["g"]
    return [(a, 20 * math.log10(abs(o["a%d" % k] / (2 * a) / g0))) for k, a in enumerate(PATH_PINS)]


def band_sweep(vvp, params, folder):
    """The model's cancellation at its own pick at each point of the band, phase and power:
    {(freq, phase, power): dB}, and the cases beyond full scale."""
    keys = [(f, ph, p) for f in BAND for ph in PHASES for p in POWERS]
    names = {k: "b%d_%d_%d" % (round(k[0] / 1e6), round(k[1]), round(-k[2])) for k in keys}
    got = picks(vvp, params, [case(names[k], *k) for k in keys], folder)
    out, clipped = {}, []
    for key in keys:
        name = names[key]
        d, i, q, in_range, o0, o = got[name]
        if not o0 > 0 or not o > 0:
            raise ValueError("case %s: a zero output" % name)
        out[key] = 20 * math.log10(o0 / o)
        if not in_range:
            clipped.append(key)
    return out, clipped


def write(path, label, params, codes, dense, lna, path_ls, band, clipped, nf):
    misses = sorted(k for k, v in band.items() if v < LIMIT_DB)
    worst, wk = least(band)
    lines = [
        "# Model sweeps",
        "",
        "Generated by `model/sweeps.py` (`make sweeps`); do not edit. Run: %s, the model's parameters from"
        " `%s`." % (label, os.path.relpath(params, os.path.dirname(os.path.dirname(MODEL)))
                    if params.startswith(os.path.dirname(os.path.dirname(MODEL))) else params),
        "",
        "## Every code at every step",
        "",
        "Along each half axis from code 0 to 63 (the other axis at 0): full scale, the largest differential",
        "nonlinearity in LSB, and whether every code moves the gain forward. Quadrature error is the angle",
        "from the I axis to the Q axis less 90 deg. Worst over the 32 steps at each frequency:",
        "",
        "| frequency | least full scale (V/V) | largest DNL (LSB) | every code forward | largest quadrature error (deg) |",
        "|---|---|---|---|---|",
    ]
    for f in FREQS:
        rs = [r for r in codes if r[0] == f]
        full = min(h[0] for r in rs for h in r[2].values())
        dnl = max(h[2] for r in rs for h in r[2].values())
        fwd = all(h[3] for r in rs for h in r[2].values())
        quad = max(abs(r[3]) for r in rs)
        lines.append("| %d MHz | %.4g | %.3f | %s | %.2f |" % (f / 1e6, full, dnl, "yes" if fwd else "no", quad))
    backward = [(r[0], r[1], ax, s) for r in codes for (ax, s), h in r[2].items() if not h[3]]
    if backward:
        lines += ["", "Half axes with a code that moves the gain backward (frequency, step, axis, sign): " +
                  ", ".join("%d MHz step %d %s%s" % (f / 1e6, d, ax.upper(), "+" if s > 0 else "-")
                            for f, d, ax, s in backward) + "."]
    lines += ["", "Between any two neighbouring codes of the whole 127 x 127 grid at 915 MHz, over every step,"
              " the gain moves by %.3f to %.3f of the mean LSB of the axis that moves." % dense, ""]
    lines += ["## Large-signal curves at 915 MHz", "",
              "The LNA's output per RX EMF at code 0 against its value at -60 dBm, from the model's odd-order"
              " term fitted at -20 dBm (beyond it an extrapolation):", "",
              "| RX power (dBm) | " + " | ".join("%g" % p for p, _ in lna) + " |",
              "|---|" + "---|" * len(lna),
              "| change (dB) | " + " | ".join("%+.3f" % x for _, x in lna) + " |", "",
              "The path's output per tap pin at full code and step 0 against its small-signal gain:", "",
              "| tap pin peak (V) | " + " | ".join("%g" % a for a, _ in path_ls) + " |",
              "|---|" + "---|" * len(path_ls),
              "| change (dB) | " + " | ".join("%+.3f" % x for _, x in path_ls) + " |", ""]
    lines += ["## The band over phases and powers", "",
              "The model's cancellation at its own pick, %d MHz to %d MHz in 5 MHz steps, phases 0 to 350 deg"
              " in 10 deg steps, %s dBm: %d cases." % (BAND[0] / 1e6, BAND[-1] / 1e6,
                                                      ", ".join("%g" % p for p in POWERS), len(band)), "",
              "| frequency | least (dB) | at phase (deg), power (dBm) | LNA noise figure (dB) |",
              "|---|---|---|---|"]
    for f in BAND:
        v, k = least({key: x for key, x in band.items() if key[0] == f})
        lines.append("| %d MHz | %.2f | %g, %g | %.2f |" % (f / 1e6, v, k[1], k[2], nf[f]))
    lines += ["", "Least of all: %.2f dB at %d MHz, %g deg, %g dBm. Cases under %g dB: %s. Cases beyond full"
              " scale at the least attenuating step: %s." % (
                  worst, wk[0] / 1e6, wk[1], wk[2], LIMIT_DB,
                  ", ".join("%d MHz %g deg %g dBm" % (k[0] / 1e6, k[1], k[2]) for k in misses) or "none",
                  ", ".join("%d MHz %g deg %g dBm" % (k[0] / 1e6, k[1], k[2]) for k in clipped) or "none"), ""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params", help="the model's parameter file of a run")
    ap.add_argument("out", help="the Markdown file to write")
    ap.add_argument("label", help="the run that made the parameters")
    a = ap.parse_args()
    if not os.path.isfile(a.params):
        sys.exit("sweeps: no parameter file %s" % a.params)
    folder = os.path.join(os.path.dirname(os.path.dirname(MODEL)), "build", "sweeps")
    os.makedirs(folder, exist_ok=True)
    try:
        vvp = compile_model(folder)
        codes = code_sweep(vvp, a.params, folder)
        dense = every_code(vvp, a.params, folder, 915e6)
        lna = lna_curve(vvp, a.params, folder, 915e6)
        path_ls = path_curve(vvp, a.params, folder, 915e6)
        band, clipped = band_sweep(vvp, a.params, folder)
        nf = noise_figures(vvp, a.params, [("n%d" % round(f / 1e6), f) for f in BAND], folder)
    except (ModelError, ValueError) as e:
        sys.exit("sweeps: %s" % e)
    write(a.out, a.label, a.params, codes, dense, lna, path_ls, band, clipped,
          {f: nf["n%d" % round(f / 1e6)] for f in BAND})
    print("sweeps: wrote %s" % a.out)


if __name__ == "__main__":
    main()
