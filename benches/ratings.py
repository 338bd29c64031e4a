"""Ratings: the largest voltage between any two terminals of every MOS device, over three transients."""
import numpy as np

from solsic_bench import Env, figure, log, fail, phasor, echo_complex, rx_emf_peak_per_side, read_raw
from netlist_walk import core_devices
from solsic_bench import CORE as CORE_PATH

F = 915e6
PERIODS = 10          # the last 5 are read (steady state)
# The buffer's followers: their least current over the measured periods against the quiescent
# current at t = 0, where the sources start from zero.
FOLLOWERS = ["@n.xcore.xhvbuf.xmfp.nsg13_hv_nmos[ids]", "@n.xcore.xhvbuf.xmfn.nsg13_hv_nmos[ids]"]
STATES = [("step0", 0, 63, 63, 1), ("step31", 31, 63, 63, 1), ("disabled", 0, 63, 63, 0)]


def follower_floor(col, sel, probes):
    """Least ratio of a follower's current over the window to its quiescent current."""
    worst = None
    for p in probes:
        if p not in col:
            fail("follower current %s is not in the simulation" % p)
        i = col[p]
        if not i[0] > 0:
            fail("follower %s carries no quiescent current" % p)
        r = float(np.min(i[sel])) / float(i[0])
        worst = r if worst is None else min(worst, r)
    return worst


def worst_devices(devs, wave):
    """Largest voltage between any two terminals, per kind (lv, hv): {kind: (volts, device)}."""
    peak = {"lv": (0.0, ""), "hv": (0.0, "")}
    for name, kind, model, tn, _ in devs:
        w = [wave(n) for n in tn]
        if len(w) != 4:
            fail("%s: %d terminals, expected 4" % (name, len(w)))
        m = max(float(np.max(np.abs(w[x] - w[y]))) for x in range(4) for y in range(x + 1, 4))
        if m > peak[kind][0]:
            peak[kind] = (m, name)
    return peak


def main():
    env = Env()
    env.guess({"frf": F, "sic": 1})
    devs = [d for d in core_devices(env.netlist, CORE_PATH) if d[1] in ("lv", "hv")]
    if not devs:
        fail("no MOS device found in the netlist")
    log("ratings: %d MOS devices (%d lv, %d hv)" % (len(devs), sum(d[1] == "lv" for d in devs),
                                                      sum(d[1] == "hv" for d in devs)))
    nets = sorted({n for d in devs for n in d[3] if n != "0"})
    vrx = rx_emf_peak_per_side(-20.0)
    worst = {"lv": (0.0, ""), "hv": (0.0, "")}
    for tag, d, i, q, sic in STATES:
        base = {"frf": F, "sic": sic, "dstep": d, "icode": i, "qcode": q}
        ctl = "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\nac lin 1 %g %g\n" % (F, F)
        ctl += echo_complex("P", "v(tap_p)")
        res = env.run("rat_%s_cal" % tag, env.deck("ratings calibration " + tag, base, ctl))
        vtap = 1.5 / abs(phasor(res, "P"))
        T = 1 / F
        p = dict(base, vtap=vtap, vrx=vrx)
        probes = FOLLOWERS if tag == "step0" else []
        ctl = ("save " + " ".join(nets + probes) + "\n" +
               "tran %g %g 0 %g\n" % (T / 50, PERIODS * T, T / 50) +
               "write rat_%s.raw\necho \"RES done 1\"\n" % tag)
        env.run("rat_" + tag, env.deck("ratings " + tag, p, ctl))
        vecs = read_raw("%s/rat_%s.raw" % (env.dir, tag))
        # ngspice writes node voltages as v(net) and saved device currents as i(@device[ids])
        col = {(nm[2:-1] if nm[:2] in ("v(", "i(") and nm.endswith(")") else nm): x for nm, x in vecs.items()}
        if "time" not in col:
            fail("no time vector in the raw file")
        sel = col["time"] >= (PERIODS - 5) * T
        zero = np.zeros(int(sel.sum()))
        def wave(n):
            if n == "0":
                return zero
            if n not in col:
                fail("net %s of a MOS device is not in the simulation" % n)
            return col[n][sel]
        peak = worst_devices(devs, wave)
        if probes:
            figure("hvbuf_imin_ratio", follower_floor(col, sel, probes))
        for kind in ("lv", "hv"):
            log("ratings %s: %s peak %.3f V at %s" % (tag, kind, peak[kind][0], peak[kind][1]))
            figure("%s_peak_%s_v" % (kind, tag), peak[kind][0])
            if peak[kind][0] > worst[kind][0]:
                worst[kind] = (peak[kind][0], tag + " " + peak[kind][1])
        figure("tap_emf_%s_v" % tag, vtap)
    log("ratings worst: lv %.3f V (%s), hv %.3f V (%s)" % (worst["lv"] + worst["hv"]))
    figure("lv_peak_v", worst["lv"][0])
    figure("hv_peak_v", worst["hv"][0])
    figure("mos_devices", len(devs))


if __name__ == "__main__":
    main()
