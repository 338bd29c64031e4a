"""Post script of noise: NF of each state, the NF penalty and each block's share of it.

Reads noise_dis.raw and noise_en.raw (ngspice noise1 plots: onoise_spectrum and one onoise_<gen>
vector per noise generator, V/sqrt(Hz)) from $SIGNOFF_DIR, at 860, 915 and 960 MHz (points 0, 11
and 20 of the 5 MHz sweep). F = S_total / (S_rsp + S_rsn). The penalty is NF_en - NF_dis; the worst
frequency counts. A block's share is 10 log10(1 + dS_block / S_dis_total) with dS_block its added
output noise power (blocks: the core's instances lna, cdiv, hvbuf, ppf, vm, bias).
"""
import math
import os
import sys

from solsic_bench import read_raw

POINTS = {860: 0, 915: 11, 960: 20}
BLOCKS = ("xlna", "xcdiv", "xhvbuf", "xppf", "xvm", "xbias")


def fail(msg):
    print("POST FAILED: " + msg, file=sys.stderr)
    sys.exit(1)


def powers(v, idx):
    """Output noise power per generator (thermal and flicker parts are summed in the total)."""
    tot = v["onoise_spectrum"][idx] ** 2
    gens = {}
    for n, x in v.items():
        if not n.startswith("onoise_") or n == "onoise_spectrum":
            continue
        if n.endswith("_1overf") or n.endswith("_thermal") or n.endswith("_shot"):
            continue
        gens[n[len("onoise_"):]] = x[idx] ** 2
    src = sum(p for g, p in gens.items() if g in ("rsp", "rsn", "r.rsp", "r.rsn"))
    if src <= 0:
        fail("no noise from the RX source resistors rsp/rsn found")
    return tot, src, gens


def block_of(gen):
    for b in BLOCKS:
        if ".xcore.%s." % b in "." + gen + "." or gen.startswith("%s." % b) or (".%s." % b) in gen:
            return b[1:]
    return "bench"


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    dis = read_raw(os.path.join(d, "noise_dis.raw"))
    en = read_raw(os.path.join(d, "noise_en.raw"))
    worst = None
    shares_at = None
    for f, i in POINTS.items():
        td, sd, gd = powers(dis, i)
        te, se, ge = powers(en, i)
        nf_d = 10 * math.log10(td / sd)
        nf_e = 10 * math.log10(te / se)
        pen = nf_e - nf_d
        print("nf_lna_%d_db = %.4g" % (f, nf_d))
        print("nf_penalty_%d_db = %.4g" % (f, pen))
        if worst is None or pen > worst[0]:
            worst = (pen, f, td, gd, ge)
    pen, f, td, gd, ge = worst
    added = {}
    for g in set(gd) | set(ge):
        b = block_of(g)
        added[b] = added.get(b, 0.0) + ge.get(g, 0.0) - gd.get(g, 0.0)
    for b in sorted(added):
        print("share_%s_db = %.4g" % (b, 10 * math.log10(max(1e-12, 1 + added[b] / td))))
    print("worst_freq_mhz = %d" % f)
    print("generators = %d" % len(ge))
    print("nf_penalty_db = %.4g" % pen)


if __name__ == "__main__":
    main()
