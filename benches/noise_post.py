"""Post script of noise: the LNA's NF, the NF penalty and each block's share of the added noise."""
import math
import os
import sys

from netlist_walk import core_devices
from solsic_bench import read_raw

POINTS = {860: 0, 915: 11, 960: 20}
SOURCE = ("onoise_rsp", "onoise_rsn")


def fail(msg):
    print("POST FAILED: " + msg, file=sys.stderr)
    sys.exit(1)


def device_totals(names):
    """Names of the per-device totals among a noise plot's vectors.

    ngspice writes each device's total and, for OSDI devices and resistors, its components under the
    total's name plus a suffix (`_idid`, `_flicker`, `_body`, `_thermal`...). A vector whose name is
    another vector's name plus `_...` is a component and is left out, so each device counts once.
    """
    gens = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    known = set(gens)
    out = []
    for n in gens:
        i = n.rfind("_")
        part = False
        while i > len("onoise_"):
            if n[:i] in known:
                part = True
                break
            i = n.rfind("_", 0, i)
        if not part:
            out.append(n)
    return out


def block_of(name):
    """The core's instance a generator sits in (`xcore.xvm...` gives `vm`), or `bench`."""
    parts = name.split(".")
    if "xcore" in parts:
        k = parts.index("xcore")
        if k + 1 < len(parts) - 1:
            inst = parts[k + 1]
            return inst[1:] if inst.startswith("x") else inst
    return "bench"


def powers(plot, idx):
    """Total output noise power, source noise power and each device total's power at one point."""
    if "onoise_spectrum" not in plot:
        fail("no onoise_spectrum in the noise plot")
    tot = float(plot["onoise_spectrum"][idx]) ** 2
    gens = {n: float(plot[n][idx]) ** 2 for n in device_totals(plot)}
    if not gens:
        fail("no noise generators in the noise plot")
    missing = [s for s in SOURCE if s not in gens]
    if missing:
        fail("no noise of the RX source resistors: " + ", ".join(missing))
    src = sum(gens[s] for s in SOURCE)
    if src <= 0 or tot <= 0:
        fail("zero source or total noise")
    closure = sum(gens.values()) / tot
    if abs(closure - 1) > 0.01:
        fail("device totals sum to %.4f of the total spectrum: a generator counted twice or missed" % closure)
    return tot, src, gens


def shares(dis, en):
    """Each block's added noise as a fraction of the LNA's own output noise.

    dis and en are (total, source, generators) of the disabled and enabled states. The disabled state
    is scaled by the source's own change between the states (the gain change), so that the LNA's
    noise is compared at the enabled state's gain.
    """
    td, sd, gd = dis
    te, se, ge = en
    g = se / sd
    lna = g * td
    added = {}
    for n in set(gd) | set(ge):
        b = block_of(n)
        added[b] = added.get(b, 0.0) + ge.get(n, 0.0) - g * gd.get(n, 0.0)
    return {b: a / lna for b, a in added.items()}, g


def unseen_devices(devices, totals):
    """Kit MOS devices and rppd resistors of the core that left no noise total in the plot."""
    have = {n[len("onoise_n."):].rsplit(".", 1)[0] for n in totals if n.startswith("onoise_n.")}
    return [name for name, kind, _, _, _ in devices if kind in ("lv", "hv", "res") and name not in have]


def worst_penalty(points):
    """(worst penalty, its frequency) and the worst LNA NF over {freq: (disabled, enabled)} powers."""
    worst, nf_lna = None, None
    for f, (pd, pe) in sorted(points.items()):
        nf_d = 10 * math.log10(pd[0] / pd[1])
        nf_e = 10 * math.log10(pe[0] / pe[1])
        print("nf_lna_%d_db = %.4g" % (f, nf_d))
        print("nf_penalty_%d_db = %.4g" % (f, nf_e - nf_d))
        nf_lna = nf_d if nf_lna is None else max(nf_lna, nf_d)
        if worst is None or nf_e - nf_d > worst[0]:
            worst = (nf_e - nf_d, f)
    if worst is None:
        fail("no frequency point to judge")
    return worst, nf_lna


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(d, "run.sp")
    if not os.path.isfile(deck):
        fail("no run.sp in the run folder")
    try:
        devices = core_devices(deck, deck)
    except (ValueError, KeyError) as e:
        fail("the run's netlist could not be flattened: %s" % e)
    dis = read_raw(os.path.join(d, "noise_dis.raw"))
    en = read_raw(os.path.join(d, "noise_en.raw"))
    for plot, tag in ((dis, "disabled"), (en, "enabled")):
        n = len(plot.get("frequency", []))
        if n != 21:
            fail("%s state: %d frequency points, expected 21 (860-960 MHz in 5 MHz steps)" % (tag, n))
    for plot, tag in ((dis, "disabled"), (en, "enabled")):
        lost = unseen_devices(devices, device_totals(plot))
        if lost:
            fail("%s state: %d devices have no noise in .noise, e.g. %s" % (tag, len(lost), ", ".join(lost[:3])))
    print("noise_devices = %d" % sum(1 for x in devices if x[1] in ("lv", "hv", "res")))
    points = {f: (powers(dis, i), powers(en, i)) for f, i in POINTS.items()}
    (pen, f), nf_lna = worst_penalty(points)
    pd, pe = points[f]
    part, g = shares(pd, pe)
    for b in sorted(part):
        print("share_%s = %.4g" % (b, part[b]))
    print("gain_change_db = %.4g" % (10 * math.log10(g)))
    print("worst_freq_mhz = %d" % f)
    print("generators = %d" % len(pe[2]))
    print("nf_lna_db = %.4g" % nf_lna)
    print("nf_penalty_db = %.4g" % pen)


if __name__ == "__main__":
    main()
