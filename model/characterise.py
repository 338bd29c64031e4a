"""Characterisation of the canceller model at the corner and sample that signoff gives."""
import cmath
import os
import re
import sys

MODEL = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MODEL)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from solsic_bench import (Env, fail, log, need, PIN_LEVEL, pin_lines, echo_complex, phasor,  # noqa: E402
                          read_raw, read_wrdata, tone, rx_emf_peak_per_side)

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


# ---- block decks: the LNA's compression and noise, the path's large-signal change
BLOCKS = os.path.join(MODEL, "blocks.inc")
# the large-signal fits' carriers, the band's edges; the points between take them linearly (at tt
# the path's term is -1.22%, -1.17% and -1.14% at 860, 915 and 960 MHz, the LNA's the same at each)
LS_FREQS = (860e6, 960e6)
# Gear's second order misreads a capacitor's current at the carrier by (w h)^2 / 3: 0.05% at 160
# steps a period, against terms of about 1%
LS_STEPS = 160
LS_PERIODS = 8
LS_WINDOW = 3
LS_SETTLED = 0.002
# the cancel benches' interference and tap pin
LS_POWER = -20.0
TAP_PIN = 1.5
UNIT_CELLS = ("vm_unit", "vm_slice_ctl")
# the block deck's held currents, each block's input, and its saved vectors
LNA_I = "i(vlnap)-i(vlnan)"
VM_I = "i(vvmp)-i(vvmn)"
RX_E = "v(erxp)-v(erxn)"
TAP_V = "v(tap_p)-v(tap_n)"
LS_VECTORS = ("i(vlnap)", "i(vlnan)", "i(vvmp)", "i(vvmn)", "v(erxp)", "v(erxn)", "v(tap_p)", "v(tap_n)")
PORT_NOISE = ("onoise_rsp", "onoise_rsn")


def unit_cells(netlist=None):
    """The VM's unit and slice control as .subckt text from the VM's schematic netlist (the drawn
    array is extracted flat, without them)."""
    path = netlist or os.path.join(ROOT, "build", "netlist", "vm.spice")
    if not os.path.isfile(path):
        fail("characterise: missing %s (make netlists)" % path)
    text = open(path).read()
    cells = []
    for name in UNIT_CELLS:
        m = re.search(r"^\.subckt %s\s.*?^\.ends\b[^\n]*" % name, text, re.M | re.S | re.I)
        if not m:
            fail("characterise: no .subckt %s in %s" % (name, path))
        cells.append(m.group(0))
    return "\n".join(cells)


GATES = ("gi_p", "gi_n", "gq_p", "gq_n")


def gate_wiring(netlist):
    """Capacitors of the VM's netlist on its gate nets, as lines for the block deck: those between
    two gate nets kept, the rest to ground (the other nets carry no carrier)."""
    text = open(netlist).read()
    m = re.search(r"^\.subckt vm\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        fail("characterise: no .subckt vm in %s" % netlist)
    cap = {}
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) < 4 or not f[0][:1] in "cC":
            continue
        a, b = f[1], f[2]
        if a not in GATES and b not in GATES:
            continue
        try:
            v = float(f[3])
        except ValueError:
            fail("characterise: unparsed capacitor %r" % line)
        key = tuple(sorted((a, b))) if a in GATES and b in GATES else ((a if a in GATES else b), "0")
        cap[key] = cap.get(key, 0.0) + v
    return "".join("Cwire%d %s %s %.6g\n" % (k, a, b, v) for k, ((a, b), v) in enumerate(sorted(cap.items())))


def compression(y_large, y_small, amplitude):
    """Odd-order term c of y(A) = y0 (1 + c A^2) from the large-signal and small-signal gains at
    the peak amplitude A."""
    if not abs(y_small) > 0 or not abs(y_large) > 0 or not amplitude > 0:
        fail("characterise: a zero gain or amplitude in a compression fit")
    return (y_large / y_small - 1) / amplitude ** 2


def noise_factor(plot, n):
    """The LNA's noise factor at point n: all output noise over the port resistors' share."""
    for key in ("onoise_spectrum",) + PORT_NOISE:
        if key not in plot or len(plot[key]) <= n:
            fail("characterise: noise vector %s missing" % key)
    port = sum(float(plot[k][n]) ** 2 for k in PORT_NOISE)
    total = float(plot["onoise_spectrum"][n]) ** 2
    if not port > 0 or total < port:
        fail("characterise: the port's noise is %g of %g" % (port, total))
    return total / port


def along(freqs, points, values):
    """values at points taken linearly at each of freqs (inside the points' span)."""
    out = []
    for f in freqs:
        for k in range(len(points) - 1):
            if points[k] - 1 <= f <= points[k + 1] + 1:
                w = (f - points[k]) / (points[k + 1] - points[k])
                out.append((1 - w) * values[k] + w * values[k + 1])
                break
        else:
            fail("characterise: %g Hz outside the large-signal fits" % f)
    return out


def blocks(env, freqs):
    """The LNA's compression (lna_comp, per V^2 of the differential RX EMF's peak) and noise factor
    (lna_nf), and the path's large-signal change at step 0 and full code (path_comp, per V^2 of the
    differential tap pin peak), from the block decks with out held at the core's operating point;
    {parameter: [complex per point of freqs]}."""
    for node in ("out_p", "out_n"):
        if node not in env.guessed:
            fail("characterise: the operating-point guess has no %s" % node)
    held = {"sic": 1, "vop": env.guessed["out_p"], "von": env.guessed["out_n"]}
    extra = unit_cells() + "\n" + gate_wiring(env.netlist)

    # the noise over the band first (its spectrum is the plot noise1 only while no plot precedes
    # it), then the small signal at each carrier
    ctl = ("noise v(nlp,nln) vrxp lin %d %g %g 1\nsetplot noise1\nwrite model_noise.raw\n"
           "echo \"RES noise 1\"\n" % (BAND[2], BAND[0], BAND[1]))
    for k, f in enumerate(LS_FREQS):
        ctl += "ac lin 1 %g %g\n" % (f, f)
        ctl += echo_complex("l%d" % k, LNA_I) + echo_complex("e%d" % k, RX_E)
        ctl += echo_complex("v%d" % k, VM_I) + echo_complex("t%d" % k, TAP_V)
        ctl += echo_complex("p%d" % k, "v(tap_p)")
    # .noise stops under KLU
    res = env.run("model_blocks_ac", env.deck("model blocks, small signal and noise",
                                              dict(held, arx=1, atap=1), ctl, extra=extra,
                                              solver="sparse", harness=BLOCKS))
    need(res, "noise", 1)
    plot = read_raw(os.path.join(env.dir, "model_noise.raw"))
    if "frequency" not in plot or len(plot["frequency"]) != BAND[2]:
        fail("characterise: the noise sweep has not %d points" % BAND[2])
    for f, g in zip(freqs, plot["frequency"]):
        if abs(f - float(g)) > 1:
            fail("characterise: the noise sweep's %g Hz is not the band's %g Hz" % (float(g), f))
    nf = [noise_factor(plot, n) for n in range(BAND[2])]

    # large signal: the RX EMF and the tap at the cancel benches' levels, both at once (each block's
    # current is held apart)
    vrx = rx_emf_peak_per_side(LS_POWER)
    vtap = [TAP_PIN / abs(phasor(res, "p%d" % k)) for k in range(len(LS_FREQS))]
    periods = LS_PERIODS
    for attempt in range(2):
        ctl = "save %s\n" % " ".join(LS_VECTORS)
        for k, f in enumerate(LS_FREQS):
            T = 1.0 / f
            ctl += ("alter @vrxp[sin] = [ 0 %.9g %.9g 0 0 0 ]\nalter @vrxn[sin] = [ 0 %.9g %.9g 0 0 180 ]\n"
                    "alter @vtapp[sin] = [ 0 %.9g %.9g 0 0 0 ]\nalter @vtapn[sin] = [ 0 %.9g %.9g 0 0 180 ]\n"
                    % (vrx, f, vrx, f, vtap[k], f, vtap[k], f))
            ctl += "tran %.12g %.12g 0 %.12g\n" % (T / LS_STEPS, periods * T, T / LS_STEPS)
            ctl += "wrdata model_ls%d.txt %s\n" % (k, " ".join(LS_VECTORS))
        ctl += "echo \"RES done 1\"\n"
        name = "model_blocks_tran%s" % ("" if attempt == 0 else "_long")
        need(env.run(name, env.deck("model blocks, large signal", held, ctl, extra=extra,
                                    harness=BLOCKS)), "done", 1)
        lna_comp, path_comp, worst = [], [], 0.0
        for k, f in enumerate(LS_FREQS):
            T = 1.0 / f
            t, cols = read_wrdata(os.path.join(env.dir, "model_ls%d.txt" % k), len(LS_VECTORS))
            w = dict(zip(("lp", "ln", "vp", "vn", "ep", "en", "tp", "tn"), cols))
            diff = {"l": [a - b for a, b in zip(w["lp"], w["ln"])], "v": [a - b for a, b in zip(w["vp"], w["vn"])],
                    "e": [a - b for a, b in zip(w["ep"], w["en"])], "t": [a - b for a, b in zip(w["tp"], w["tn"])]}
            t1 = periods * T
            last = {x: tone(t, y, f, t1 - LS_WINDOW * T, t1) for x, y in diff.items()}
            before = {x: tone(t, y, f, t1 - 2 * LS_WINDOW * T, t1 - LS_WINDOW * T) for x, y in diff.items()}
            for a, b in (("l", "e"), ("v", "t")):
                y1, y0 = last[a] / last[b], before[a] / before[b]
                worst = max(worst, abs(y1 - y0) / abs(y1))
            lna_comp.append(compression(last["l"] / last["e"], phasor(res, "l%d" % k) / phasor(res, "e%d" % k),
                                        abs(last["e"])))
            path_comp.append(compression(last["v"] / last["t"], phasor(res, "v%d" % k) / phasor(res, "t%d" % k),
                                         abs(last["t"])))
        log("characterise: block transients of %d periods moved %.3f%% over the last window" % (periods, 100 * worst))
        if worst <= LS_SETTLED:
            break
        periods *= 2
    else:
        fail("characterise: the block transients still moved %.2f%% over their last window" % (100 * worst))
    for k, f in enumerate(LS_FREQS):
        log("characterise: at %g Hz the LNA's current changes %+.2f%% at %.1f mV of EMF, the path's %+.2f%% "
            "at %.2f V of tap pins" % (f, 100 * abs(1 + lna_comp[k] * (2 * vrx) ** 2) - 100, 2e3 * vrx,
                                       100 * abs(1 + path_comp[k] * (2 * TAP_PIN) ** 2) - 100, 2 * TAP_PIN))
    return {"lna_comp": along(freqs, LS_FREQS, lna_comp), "path_comp": along(freqs, LS_FREQS, path_comp),
            "lna_nf": [complex(x, 0) for x in nf]}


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
    p.update(blocks(env, freqs))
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
