"""VM coverage and twofold linearity margin at the least attenuating step."""
from solsic_bench import Env, figure, log, fail, echo_complex, echo_real, phasor, need, rx_emf_peak_per_side
from solsic_bench import CORE, PIN_LEVEL, pin_lines
from netlist_walk import core_devices, vm_roles

FREQS = (860e6, 915e6, 960e6)
SHORT = """Vshp out_p nshp 0
Cshp nshp 0 1u
Vshn out_n nshn 0
Cshn nshn 0 1u
"""


def main():
    env = Env()
    env.guess({"dstep": 0, "sic": 1}, extra=SHORT)
    a_rx = rx_emf_peak_per_side(-20.0)
    # every tail device of each axis, schematic or extracted (extraction may turn a device round)
    roles = vm_roles(core_devices(env.netlist, CORE))
    tails = {ax: [r[0] for r in roles if r[1:] == ("tail", ax)] for ax in ("i", "q")}
    if not tails["i"] or not tails["q"]:
        fail("no VM tail devices found in the netlist")
    ctl = PIN_LEVEL + "op\n"
    for ax in ("i", "q"):
        ctl += "let sum_%s = 0\n" % ax
        ctl += "".join("let sum_%s = sum_%s + abs(@n.%s.nsg13_lv_nmos[ids])\n" % (ax, ax, n) for n in tails[ax])
        ctl += echo_real("tail_" + ax, "sum_" + ax)
    for k, f in enumerate(FREQS):
        for tag, i, q in (("n", 0, 0), ("i", 63, 0), ("q", 0, 63)):
            ctl += pin_lines(0, i, q)
            # one source at a time: an altered value stays for the later analyses
            rx, tap = (1, 0) if tag == "n" else (0, 1)
            ctl += ("alter @vrxp[acmag]=%d\nalter @vrxn[acmag]=%d\n"
                    "alter @vtapp[acmag]=%d\nalter @vtapn[acmag]=%d\n" % (rx, rx, tap, tap))
            ctl += "ac lin 1 %g %g\n" % (f, f)
            ctl += echo_complex("%s%d" % (tag, k), "i(vshp)") + echo_complex("p%s%d" % (tag, k), "v(tap_p)")
    for tag, i, q in (("z", 0, 0), ("f", 63, 63)):
        ctl += pin_lines(0, i, q) + ("alter @vrxp[acmag]=0\nalter @vrxn[acmag]=0\n"
                                     "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\nac lin 1 915e6 915e6\n")
        ctl += echo_complex("gi" + tag, "v(xcore.gi_p)/v(xcore.b_p)")
        ctl += echo_complex("gq" + tag, "v(xcore.gq_p)/v(xcore.b_p)")
    res = env.run("vm_range", env.deck("vm_range", {"dstep": 0}, ctl, extra=SHORT))
    i_tail = min(need(res, "tail_i", 1)[0], need(res, "tail_q", 1)[0])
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
