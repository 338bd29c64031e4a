"""VM coverage and twofold linearity margin at the least attenuating step."""
from solsic_bench import Env, figure, log, echo_complex, echo_real, phasor, need, rx_emf_peak_per_side

FREQS = (860e6, 915e6, 960e6)
SHORT = """Vshp out_p nshp 0
Cshp nshp 0 1u
Vshn out_n nshn 0
Cshn nshn 0 1u
"""


def main():
    env = Env()
    a_rx = rx_emf_peak_per_side(-20.0)
    unit = " + ".join("@n.xcore.xvm.xui0.xm%d.nsg13_lv_nmos[ids]" % m for m in (3, 4, 7, 8))
    ctl = "alterparam sic=1\nreset\nop\n" + echo_real("iunit", unit)
    for k, f in enumerate(FREQS):
        for tag, i, q in (("n", 0, 0), ("i", 63, 0), ("q", 0, 63)):
            ctl += "alterparam icode=%d\nalterparam qcode=%d\nreset\n" % (i, q)
            if tag == "n":
                ctl += "alter @vrxp[acmag]=1\nalter @vrxn[acmag]=1\n"
            else:
                ctl += "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\n"
            ctl += "ac lin 1 %g %g\n" % (f, f)
            ctl += echo_complex("%s%d" % (tag, k), "i(vshp)") + echo_complex("p%s%d" % (tag, k), "v(tap_p)")
    for tag, i, q in (("z", 0, 0), ("f", 63, 63)):
        ctl += ("alterparam icode=%d\nalterparam qcode=%d\nreset\n"
                "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\nac lin 1 915e6 915e6\n" % (i, q))
        ctl += echo_complex("gi" + tag, "v(xcore.gi_p)/v(xcore.b_p)")
        ctl += echo_complex("gq" + tag, "v(xcore.gq_p)/v(xcore.b_p)")
    res = env.run("vm_range", env.deck("vm_range", {"dstep": 0}, ctl, extra=SHORT))
    i_tail = 63 * need(res, "iunit", 1)[0]
    cov, two = None, None
    for k, f in enumerate(FREQS):
        i_n = abs(phasor(res, "n%d" % k)) * a_rx
        fs = {}
        for ax in ("i", "q"):
            pin = abs(phasor(res, "p%s%d" % (ax, k)))
            fs[ax] = abs(phasor(res, "%s%d" % (ax, k))) * 1.5 / pin
        c = min(fs.values()) / (1.1 * i_n)
        t = i_tail / (4 * max(fs.values()))
        log("vm_range %d MHz: i_N %.3f mA, full scale I %.3f Q %.3f mA, tail %.2f mA" %
            (f / 1e6, 1e3 * i_n, 1e3 * fs["i"], 1e3 * fs["q"], 1e3 * i_tail))
        figure("i_norton_%d_ma" % (f / 1e6), 1e3 * i_n)
        figure("fs_i_%d_ma" % (f / 1e6), 1e3 * fs["i"])
        figure("fs_q_%d_ma" % (f / 1e6), 1e3 * fs["q"])
        cov = c if cov is None else min(cov, c)
        two = t if two is None else min(two, t)
    import cmath
    import math
    pct, deg = 0.0, 0.0
    for ax in ("gi", "gq"):
        r = phasor(res, ax + "f") / phasor(res, ax + "z")
        pct = max(pct, abs(abs(r) - 1) * 100)
        deg = max(deg, abs(math.degrees(cmath.phase(r))))
    figure("gate_load_pct", pct)
    figure("gate_load_deg", deg)
    figure("tail_per_axis_ma", 1e3 * i_tail)
    figure("coverage_db", 20 * math.log10(cov))
    figure("twofold_ratio", two)


if __name__ == "__main__":
    main()
