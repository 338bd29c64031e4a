"""Characterisation of the canceller model at the corner and sample that signoff gives."""
import cmath
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from solsic_bench import Env, fail, log, need, PIN_LEVEL, pin_lines  # noqa: E402

# the band in 5 MHz steps: every AC point of one operating point is a row of the table
BAND = (860e6, 960e6, 21)
FULL = 63
HALF = 31

# fit cases at step 0: code 0, each axis and sign at full and half scale, both axes at full scale
# with like and with unlike signs
CODES = {"zero": (0, 0), "i_pos": (FULL, 0), "i_pos_half": (HALF, 0), "i_neg": (-FULL, 0),
         "i_neg_half": (-HALF, 0), "q_pos": (0, FULL), "q_pos_half": (0, HALF), "q_neg": (0, -FULL),
         "q_neg_half": (0, -HALF), "like": (FULL, FULL), "unlike": (-FULL, FULL)}
# divider bits, each alone at code 0
STEPS = (1, 2, 4, 8, 16)

# one source at a time (an altered value stays for the later analyses)
TAP_ONLY = ("alter @vrxp[acmag]=0\nalter @vrxn[acmag]=0\n"
            "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\n")
RX_ONLY = ("alter @vrxp[acmag]=1\nalter @vrxn[acmag]=1\n"
           "alter @vtapp[acmag]=0\nalter @vtapn[acmag]=0\n")


def echo_sweep(key, expr):
    """Control lines that echo every point of a complex AC vector as RES lines."""
    return ("let sw_re = real(%s)\nlet sw_im = imag(%s)\nlet sw_n = 0\n"
            "while sw_n < length(sw_re)\n"
            "  let sw_a = sw_re[sw_n]\n  let sw_b = sw_im[sw_n]\n"
            "  echo \"RES %s_re $&sw_a\"\n  echo \"RES %s_im $&sw_b\"\n"
            "  let sw_n = sw_n + 1\nend\n") % (expr, expr, key, key)


def sweep(res, key, points):
    re, im = need(res, key + "_re", points), need(res, key + "_im", points)
    return [complex(a, b) for a, b in zip(re, im)]


# differential path gain, tap pins to the LNA output, the divider's node over the tap pins, and the
# LNA's output over the RX port's EMF
PATH = "(v(out_p)-v(out_n))/(v(tap_p)-v(tap_n))"
DIVIDER = "(v(xcore.x_p)-v(xcore.x_n))/(v(tap_p)-v(tap_n))"
LNA = "(v(out_p)-v(out_n))/(v(erxp)-v(erxn))"


# the nodes that the sweeps read: with every node kept, the control language's loops over the sweeps
# took as long as the analyses
SAVE = "save out_p out_n tap_p tap_n xcore.x_p xcore.x_n erxp erxn\n"


def ac_line():
    return "ac lin %d %g %g\n" % (BAND[2], BAND[0], BAND[1])


def simulate(env, name, cases, rx=(), off=False):
    """One ngspice run, one operating point per case (d, i, q): the path's and the divider's sweeps
    for each, the LNA's too for the cases whose index is in rx, and with off the LNA's at code 0
    with the canceller disabled, last. Returns the frequencies, the three lists of sweeps (None
    where not run) and the disabled sweep."""
    ctl = SAVE + PIN_LEVEL
    for k, (d, i, q) in enumerate(cases):
        ctl += pin_lines(d, i, q) + TAP_ONLY + ac_line()
        ctl += echo_sweep("g%d" % k, PATH) + echo_sweep("x%d" % k, DIVIDER)
        if k in rx:
            ctl += RX_ONLY + ac_line() + echo_sweep("h%d" % k, LNA)
    if off:
        ctl += pin_lines(0, 0, 0) + "alter @vsic[dc] = 0\n" + RX_ONLY + ac_line() + echo_sweep("off", LNA)
    ctl += "let sw_f = real(frequency)\n" + "".join(
        "let sw_a = sw_f[%d]\necho \"RES freq $&sw_a\"\n" % n for n in range(BAND[2]))
    res = env.run(name, env.deck(name, {"sic": 1}, ctl))
    freqs = need(res, "freq", BAND[2])
    n = len(cases)
    return (freqs, [sweep(res, "g%d" % k, BAND[2]) for k in range(n)],
            [sweep(res, "x%d" % k, BAND[2]) for k in range(n)],
            [sweep(res, "h%d" % k, BAND[2]) if k in rx else None for k in range(n)],
            sweep(res, "off", BAND[2]) if off else None)


def fit(g, x, h, off):
    """Model parameters per frequency point from the fit cases' path gains g[name][n], the divider's
    gains x[step][n], the LNA's gains h[name][n] at code 0 and each axis at full scale, and the
    disabled LNA's off[n]: {parameter: [complex per point]}."""
    p = {k: [] for k in ("lna", "lna_i", "lna_q", "lna_off", "feed", "unit_i_pos", "unit_i_neg", "unit_q_pos", "unit_q_neg", "bend_i_pos",
                         "bend_i_neg", "bend_q_pos", "bend_q_neg", "cross_like", "cross_unlike",
                         "step0", "step1", "step2", "step3", "step4")}
    for n in range(len(g["zero"])):
        f = g["zero"][n]
        a = {}
        for side in ("i_pos", "i_neg", "q_pos", "q_neg"):
            full = g[side][n] - f
            half = g[side + "_half"][n] - f
            if abs(half) == 0 or abs(full) == 0:
                fail("characterise: %s has no gain" % side)
            # A(m) = m u (1 + b m / 63): the ratio of the per-LSB gains gives b
            rho = (full / FULL) / (half / HALF)
            b = (rho - 1) / (1 - rho * HALF / FULL)
            p["bend_" + side].append(b)
            p["unit_" + side].append(full / (FULL * (1 + b)))
            a[side] = full
        p["feed"].append(f)
        for case, i_side in (("like", "i_pos"), ("unlike", "i_neg")):
            rest = g[case][n] - f - a[i_side] - a["q_pos"]
            p["cross_" + case].append(rest / (a[i_side] + a["q_pos"]))
        for k, s in enumerate(STEPS):
            r = x[s][n] / x[0][n]
            p["step%d" % k].append(1 / r - 1)
        h0 = h["zero"][n]
        if abs(h0) == 0:
            fail("characterise: the LNA has no gain")
        p["lna"].append(h0)
        p["lna_i"].append(h["i_pos"][n] / h0 - 1)
        p["lna_q"].append(h["q_pos"][n] / h0 - 1)
        p["lna_off"].append(off[n])
    return p


def write(path, freqs, p, corner):
    with open(path, "w") as fh:
        fh.write("# solsic canceller model parameters, written by model/characterise.py for corner %s\n"
                 "# NAME FREQ RE IM\n" % corner)
        for n, f in enumerate(freqs):
            for k in sorted(p):
                fh.write("%s %.6e %.12e %.12e\n" % (k, f, p[k][n].real, p[k][n].imag))


def characterise(env, path=None):
    """Simulates the fit cases at this corner and writes the model's parameter file; returns it."""
    env.probe_solver()
    names = list(CODES)
    cases = [(0,) + CODES[k] for k in names] + [(s, 0, 0) for s in STEPS]
    rx = [names.index(k) for k in ("zero", "i_pos", "q_pos")]
    freqs, gains, xs, hs, off = simulate(env, "model_fit", cases, rx, off=True)
    g = dict(zip(names, gains))
    h = {names[k]: hs[k] for k in rx}
    # the divider at step 0 is read in the code-0 case
    x = {0: xs[names.index("zero")]}
    x.update(zip(STEPS, xs[len(names):]))
    p = fit(g, x, h, off)
    path = path or os.path.join(env.dir, "model.params")
    write(path, freqs, p, env.corner)
    log("characterise: %d points, feed %.3g of full scale at %g Hz" % (
        len(freqs), abs(p["feed"][0]) / abs(g["i_pos"][0]), freqs[0]))
    return path


if __name__ == "__main__":
    e = Env()
    e.guess({"sic": 1})
    written = characterise(e)
    log("characterise: wrote " + written)
    print("points = %d" % BAND[2])
