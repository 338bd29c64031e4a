"""Large-signal gain of the canceller path, tap pins to the current into a held out, at 915 MHz."""
import argparse
import cmath
import math
import os

from solsic_bench import Env, figure, log, fail, need, phasor, echo_complex, read_wrdata, tone

F = 915e6

# Periods of the transient; the gains are read over the last WINDOW periods and must have stopped
# moving against the WINDOW before (SETTLED, relative), else the run is made twice as long, once.
# Ten periods read over three give the gain within 0.01% of sixteen read over four at every corner
# (clean-clone run at 9e00c4e).
PERIODS = 10
WINDOW = 3
SETTLED = 0.001

# Gear's second order misreads a capacitor's current at the carrier by (w h)^2 / 3, 0.8% at the
# 40 steps per period of the cancel benches, as large as the figure sought; 160 steps leave 0.05%.
STEPS = 160

# Full code at the least attenuating step: the largest gate swing and VM current, which bounds
# the codes that the cancel benches select (a given code runs as a second case)
FULL = (0, 63, 63)

# Differential phasors read at each stage: tap pins, divider (x), follower (b), polyphase (VM gates)
NODES = (("tap", "tap_p", "tap_n"), ("x", "xcore.x_p", "xcore.x_n"), ("b", "xcore.b_p", "xcore.b_n"),
         ("gi", "xcore.gi_p", "xcore.gi_n"), ("gq", "xcore.gq_p", "xcore.gq_n"), ("rx", "rx_p", "rx_n"))


def hold(vp, vn):
    """out_p and out_n held at their operating point by ideal sources, each through a 0 V sense
    source. The LNA and the next stage's load stay on out: with out still and the RX port quiet,
    their terminals carry no carrier, so the sensed carrier current is the VM's alone."""
    return ("Vsensep out_p holdp 0\nVholdp holdp 0 dc %.9g\n"
            "Vsensen out_n holdn 0\nVholdn holdn 0 dc %.9g\n" % (vp, vn))


# differential current from out into the holds (the VM sinks it from out)
CURRENT = "(i(vsensep)-i(vsensen))"


def gain(i_out, v_tap):
    """Path gain (S): differential current into out over differential tap pin voltage."""
    if not abs(v_tap) > 0 or not abs(i_out) > 0 or cmath.isnan(i_out) or cmath.isnan(v_tap):
        fail("path gain: a zero or undefined phasor")
    return i_out / v_tap


def change(g_ac, g_tran):
    """Percent change of the magnitude and the phase difference (deg) from .ac to the transient."""
    if not abs(g_ac) > 0 or not abs(g_tran) > 0 or cmath.isnan(g_ac) or cmath.isnan(g_tran):
        fail("path gain change: a zero or undefined gain")
    r = g_tran / g_ac
    return 100 * (abs(r) - 1), math.degrees(cmath.phase(r))


def error(g_ac, g_tran):
    """Percent vector error of the transient gain against .ac: the residue that the path's large-
    signal change leaves, as a share of the carrier, at a code picked from .ac."""
    change(g_ac, g_tran)
    return 100 * abs(g_tran / g_ac - 1)


def worst(values):
    """The value of largest magnitude among the cases' {name: value}, and its case."""
    if not values:
        fail("path gain: no cases")
    for k, v in values.items():
        if v is None or math.isnan(v) or math.isinf(v):
            fail("path gain: case %s has no value" % k)
    k = max(sorted(values), key=lambda c: abs(values[c]))
    return values[k], k


def stages(ac, tran, code):
    """Change (complex ratio, transient over .ac) of each block's own gain: divider x/tap, follower
    b/x, polyphase gi/b and gq/b, and the VM as the current over its gate drive, the two axes'
    gate changes weighted by their code magnitudes."""
    keys = ("tap", "x", "b", "gi", "gq", "out")
    for k in keys:
        if k not in ac or k not in tran or not abs(ac[k]) > 0 or not abs(tran[k]) > 0:
            fail("path stages: phasor %s missing or zero" % k)
    r = {k: tran[k] / ac[k] for k in keys}
    _, i, q = code
    if abs(i) + abs(q) == 0:
        fail("path stages: code 0 has no VM gain")
    gates = (abs(i) * r["gi"] + abs(q) * r["gq"]) / (abs(i) + abs(q))
    return {"divider": r["x"] / r["tap"], "buffer": r["b"] / r["x"], "polyphase_i": r["gi"] / r["b"],
            "polyphase_q": r["gq"] / r["b"], "vm": r["out"] / gates}


def parse_code(text):
    """Step and code given as "step,icode,qcode"."""
    try:
        d, i, q = (int(x) for x in text.split(","))
    except ValueError:
        fail("--code wants step,icode,qcode, got %r" % text)
    if not 0 <= d <= 31 or max(abs(i), abs(q)) > 63:
        fail("--code %r is out of range" % text)
    return d, i, q


def operating_point(env, name, params):
    ctl = "op\n" + "".join("echo \"RES %s $&v(%s)\"\n" % (n, n) for n in ("out_p", "out_n"))
    res = env.run(name, env.deck(name, params, ctl))
    return need(res, "out_p", 1)[0], need(res, "out_n", 1)[0]


def small_signal(env, name, params, held, tap_pin):
    """Stage phasors per volt of tap EMF (.ac), and the EMF that puts tap_pin on each pin."""
    ctl = "ac lin 1 %g %g\n" % (F, F)
    for key, p, n in NODES:
        ctl += echo_complex(key, "v(%s)-v(%s)" % (p, n))
    ctl += echo_complex("out", CURRENT)
    ctl += echo_complex("pin", "v(tap_p)")
    res = env.run(name, env.deck(name, dict(params, atap=1), ctl, extra=held))
    ph = {key: phasor(res, key) for key, _, _ in NODES}
    ph["out"] = phasor(res, "out")
    pin = abs(phasor(res, "pin"))
    if not pin > 0:
        fail("%s: no tap at the pin" % name)
    return ph, tap_pin / pin


# the saved vectors: the sensed currents, then both sides of each stage
COLUMNS = [("out", "i(vsensep)"), ("outn", "i(vsensen)")] + \
    [(key + side, "v(%s)" % node) for key, p, n in NODES for side, node in (("p", p), ("n", n))]


def transient(env, name, params, vtap, held):
    """Stage phasors over the last window of a transient at the full tap, the pin amplitude, the
    relative move of the path gain from the window before, and the swings."""
    T = 1.0 / F
    vectors = " ".join(c[1] for c in COLUMNS)
    for periods in (PERIODS, 2 * PERIODS):
        tstop = periods * T
        data = name + ".txt"
        # linearize puts the points on whole multiples of T / STEPS, so that every window begins
        # and ends on one: tone drops a step cut by the window's edge, which read as a 0.27% move
        # between two windows here
        ctl = ("save %s\n" % vectors +
               "tran %.12g %.12g 0 %.12g\n" % (T / STEPS, tstop, T / STEPS) +
               "linearize %s\n" % vectors +
               "wrdata %s %s\n" % (data, vectors) +
               "echo \"RES done 1\"\n")
        res = env.run(name, env.deck(name, dict(params, vtap=vtap), ctl, extra=held))
        need(res, "done", 1)
        last, pin, moved, swing = windows(env.dir + "/" + data, tstop)
        log("%s: %d periods, path gain moved %.3f%% over the last window" % (name, periods, 100 * moved))
        if moved <= SETTLED:
            return last, pin, moved, swing
    fail("%s: the path gain still moved %.2f%% between the last two windows of %d periods"
         % (name, 100 * moved, WINDOW))


def windows(path, tstop):
    """Differential phasors of the last window, tap pin amplitude, the path gain's relative move
    from the window before, and the swings of the last window."""
    T = 1.0 / F
    if not os.path.isfile(path):
        fail("missing transient data " + path)
    t, v = read_wrdata(path, len(COLUMNS))
    w = dict(zip((c[0] for c in COLUMNS), v))
    diff = {"out": [a - b for a, b in zip(w["out"], w["outn"])]}
    for key, _, _ in NODES:
        diff[key] = [a - b for a, b in zip(w[key + "p"], w[key + "n"])]
    t0, t1 = tstop - WINDOW * T, tstop
    last = {k: tone(t, x, F, t0, t1) for k, x in diff.items()}
    before = {k: tone(t, diff[k], F, t0 - WINDOW * T, t0) for k in ("out", "tap")}
    g1, g0 = gain(last["out"], last["tap"]), gain(before["out"], before["tap"])
    pin = abs(tone(t, w["tapp"], F, t0, t1))
    swing = {k: swing_of(t, w, k, t0, t1) for k in ("b", "gi", "gq")}
    return last, pin, abs(g1 - g0) / abs(g1), swing


def swing_of(t, w, key, t0, t1):
    """Peak to peak and mean of the p side of a node over the window (V)."""
    x = [v for s, v in zip(t, w[key + "p"]) if t0 <= s <= t1]
    if len(x) < 16:
        fail("too few points in the window of " + key)
    return max(x) - min(x), sum(x) / len(x)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--code", help="step,icode,qcode of a second case, for example a selected code")
    ap.add_argument("--tap", type=float, default=1.5, help="tap peak per pin (V); a small one reads "
                    "the transient's own numerical error against .ac")
    a = ap.parse_args()
    env = Env()
    cases = [("full", FULL)] + ([("sel", parse_code(a.code))] if a.code else [])
    pct, deg, err = {}, {}, {}
    for case, (d, i, q) in cases:
        params = {"frf": F, "sic": 1, "dstep": d, "icode": i, "qcode": q}
        name = "path_" + case
        env.guess(params)
        vp, vn = operating_point(env, name + "_op", params)
        held = hold(vp, vn)
        ac, vtap = small_signal(env, name + "_ac", params, held, a.tap)
        tr, pin, moved, swing = transient(env, name + "_tran", params, vtap, held)
        g_ac, g_tr = gain(ac["out"], ac["tap"]), gain(tr["out"], tr["tap"])
        pct[case], deg[case] = change(g_ac, g_tr)
        err[case] = error(g_ac, g_tr)
        log("%s: step %d code %d,%d, out held at %.4f/%.4f V, tap pin %.3f V peak" % (case, d, i, q, vp, vn, pin))
        log("%s: gain .ac %.4f mS at %.2f deg, transient %.4f mS at %.2f deg" % (
            case, 1e3 * abs(g_ac), math.degrees(cmath.phase(g_ac)), 1e3 * abs(g_tr), math.degrees(cmath.phase(g_tr))))
        for blk, r in stages(ac, tr, (d, i, q)).items():
            log("%s: %s changes %+.3f%% %+.3f deg" % (case, blk, 100 * (abs(r) - 1), math.degrees(cmath.phase(r))))
        for k, (pp, mean) in swing.items():
            log("%s: %s_p swings %.3f V peak to peak about %.4f V" % (case, k, pp, mean))
        log("%s: rx differential %.3g V in transient, %.3g of the tap at .ac" % (
            case, abs(tr["rx"]), abs(ac["rx"] / ac["tap"])))
        figure("%s_dstep" % case, d)
        figure("%s_code_i" % case, i)
        figure("%s_code_q" % case, q)
        figure("%s_gain_ac_ms" % case, 1e3 * abs(g_ac))
        figure("%s_gain_tran_ms" % case, 1e3 * abs(g_tr))
        figure("%s_tap_pin_v" % case, pin)
        figure("%s_tran_moved_pct" % case, 100 * moved)
        figure("%s_path_ls_change_pct" % case, pct[case])
        figure("%s_path_ls_phase_deg" % case, deg[case])
        figure("%s_path_ls_error_pct" % case, err[case])
    figure("path_ls_change_pct", worst(pct)[0])
    figure("path_ls_phase_deg", worst(deg)[0])
    figure("path_ls_error_pct", worst(err)[0])


if __name__ == "__main__":
    main()
