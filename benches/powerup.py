"""Power-up ratings: the ratings of every MOS device while the two supplies come up, in either order."""
import re

import numpy as np

from solsic_bench import Env, figure, log, fail, phasor, echo_complex, rx_emf_peak_per_side, read_raw
from netlist_walk import core_devices
from solsic_bench import CORE as CORE_PATH
from ratings import worst_devices

# The tap runs at 20 MHz, not 915 MHz, since the ramps would take hours of simulation there and the
# point is the DC and envelope levels during them. The divider and the follower pass 20 MHz within 3%
# of their 915 MHz swing (their corners lie below 5 MHz). The polyphase passes about three times its
# 915 MHz swing to the VM's I gates, so the lv figure errs high there; the 915 MHz tank at out takes
# less of the VM's current, and the steady swing at 915 MHz is the ratings bench's.
F = 20e6
STEPS = 24            # samples per carrier period (a sampled peak reads at most 0.9% of a swing low)
LEAD = 0.1e-6         # tap on, both supplies at zero
# A 0.5 us ramp is slow against the bias nodes (tens of ns) but faster than a regulator's; the
# faster ramp kicks the nodes behind coupling capacitors further, so it errs high.
RAMP = 0.5e-6
HOLD = 0.3e-6
# Step 0, full code, sic_en high: the least attenuating divider step and the largest VM currents.
BASE = {"sic": 1, "dstep": 0, "icode": 63, "qcode": 63}
ORDERS = ("vddh_first", "vdd_first")
TERMINALS = "dgsb"

# A supply that is not yet up is its regulator held at zero: a short to ground through the source.
# The static pins, the bias current and the next stage's bias come from the vdd domain and follow vdd;
# the bias reference cannot lift its pin above vdd (0.2 V of headroom for its full current).
VDD_DOMAIN = [
    (r"^V(\w+) (\S+) 0 \{(.+)\*vdd\}$", r"E\1 \2 0 vdd 0 {\3}"),
    (r"^Vnext vnext 0 \{vnext\}$", r"Enext vnext 0 vdd 0 {vnext/vdd}"),
    (r"^Ibias 0 nib \{ibias\}$", r"Bibias 0 nib i={ibias}*max(0, min(1, (v(vdd)-v(nib))/0.2))"),
]


def ramps(order):
    """Breakpoints of the first and the second supply: (start, end) of each ramp."""
    first = (LEAD, LEAD + RAMP)
    second = (first[1] + HOLD, first[1] + HOLD + RAMP)
    return (first, second) if order == "vddh_first" else (second, first)


def supplies(deck, order):
    """The deck's fixed supplies turned into ramps, the vdd-domain pins made to follow vdd."""
    hv, lv = ramps(order)
    pwl = "pwl(0 0 %g 0 %g {%s})"
    out, hits = [], {"Vvdd": 0, "Vvddh": 0, "pins": 0, "Vnext": 0, "Ibias": 0}
    for line in deck.split("\n"):
        if line == "Vvdd vdd 0 {vdd}":
            line = "Vvdd vdd 0 " + pwl % (lv[0], lv[1], "vdd")
            hits["Vvdd"] += 1
        elif line == "Vvddh vddh 0 {vddh}":
            line = "Vvddh vddh 0 " + pwl % (hv[0], hv[1], "vddh")
            hits["Vvddh"] += 1
        else:
            for k, (pat, rep) in enumerate(VDD_DOMAIN):
                if re.match(pat, line):
                    line = re.sub(pat, rep, line)
                    hits[("pins", "Vnext", "Ibias")[k]] += 1
                    break
        out.append(line)
    if any(v != 1 for k, v in hits.items() if k != "pins") or hits["pins"] < 1:
        fail("the harness's supplies or vdd-domain pins were not all found: %s" % hits)
    if re.search(r"\*vdd\}", "\n".join(out)):
        fail("a vdd-domain pin of the harness was left at a fixed level")
    return "\n".join(out)


def corner_supplies(header):
    """vdd and vddh as the corner's header sets them."""
    text = open(header).read()
    got = {}
    for name in ("vdd", "vddh"):
        m = re.search(r"^\.param\s+%s\s*=\s*([0-9.eE+-]+)\s*$" % name, text, re.M)
        if not m:
            fail("the corner header %s sets no %s" % (header, name))
        got[name] = float(m.group(1))
    return got


def node_waves(vecs):
    """Raw-file vectors by net name: v(net) as net; the time vector must be there."""
    col = {(nm[2:-1] if nm.startswith("v(") and nm.endswith(")") else nm): x for nm, x in vecs.items()}
    if "time" not in col:
        fail("no time vector in the raw file")
    return col


def peak_detail(terminals, wave, time):
    """Where a device's largest terminal-to-terminal voltage is: (volts, pair, time)."""
    w = [wave(n) for n in terminals]
    if len(w) != 4:
        fail("%d terminals, expected 4" % len(w))
    best = (-1.0, "", 0.0)
    for x in range(4):
        for y in range(x + 1, 4):
            d = np.abs(w[x] - w[y])
            k = int(np.argmax(d))
            if d[k] > best[0]:
                best = (float(d[k]), TERMINALS[x] + "-" + TERMINALS[y], float(time[k]))
    return best


def worst_of_orders(peaks):
    """Per kind, the largest peak over the orders: {kind: (volts, device, order)}."""
    if not peaks:
        fail("no power-up order was simulated")
    worst = {}
    for kind in ("lv", "hv"):
        for order, p in peaks.items():
            if kind not in p or not p[kind][1]:
                fail("no %s device in the power-up order %s" % (kind, order))
            v, dev = p[kind]
            if kind not in worst or v > worst[kind][0]:
                worst[kind] = (v, dev, order)
    return worst


def main():
    env = Env()
    rails = corner_supplies(env.header)
    devs = [d for d in core_devices(env.netlist, CORE_PATH) if d[1] in ("lv", "hv")]
    if not devs:
        fail("no MOS device found in the netlist")
    log("powerup: %d MOS devices (%d lv, %d hv)" % (len(devs), sum(d[1] == "lv" for d in devs),
                                                     sum(d[1] == "hv" for d in devs)))
    terminals = {d[0]: d[3] for d in devs}
    nets = sorted({n for d in devs for n in d[3] if n != "0"})

    # tap EMF for 1.5 V peak at the pin, powered, as the ratings bench sets it
    base = dict(BASE, frf=F)
    ctl = "alter @vtapp[acmag]=1\nalter @vtapn[acmag]=1\nac lin 1 %g %g\n" % (F, F)
    ctl += echo_complex("P", "v(tap_p)")
    res = env.run("pu_cal", env.deck("power-up calibration", base, ctl))
    vtap = 1.5 / abs(phasor(res, "P"))
    figure("tap_emf_v", vtap)

    T = 1 / F
    tstop = LEAD + 2 * (RAMP + HOLD)
    p = dict(base, vtap=vtap, vrx=rx_emf_peak_per_side(-20.0))
    peaks = {}
    for order in ORDERS:
        ctl = ("save " + " ".join(nets) + "\n" +
               "tran %g %g 0 %g\n" % (T / STEPS, tstop, T / STEPS) +
               "write pu_%s.raw\necho \"RES done 1\"\n" % order)
        deck = supplies(env.deck("power-up " + order, p, ctl), order)
        env.run("pu_" + order, deck, timeout=3600)
        col = node_waves(read_raw("%s/pu_%s.raw" % (env.dir, order)))
        t = col["time"]
        if t[-1] < tstop * (1 - 1e-6):
            fail("pu_%s stopped at %g s of %g s" % (order, t[-1], tstop))

        # the supplies as ordered: the second still at zero when the first is up, both up at the end
        hv, lv = ramps(order)
        first, second = ("vddh", "vdd") if order == "vddh_first" else ("vdd", "vddh")
        k_up = int(np.searchsorted(t, (hv if first == "vddh" else lv)[1]))
        for n in ("vdd", "vddh"):
            if n not in col:
                fail("supply %s is not in the simulation" % n)
            if abs(col[n][-1] - rails[n]) > 1e-3:
                fail("pu_%s: %s ends at %.4f V, not %.4f V" % (order, n, col[n][-1], rails[n]))
        if abs(col[second][k_up]) > 1e-3 or abs(col[first][k_up] - rails[first]) > 1e-3:
            fail("pu_%s: the supplies did not come up in this order" % order)
        if "ibias" not in col or rails["vdd"] - col["ibias"][-1] < 0.25:
            fail("pu_%s: the bias reference has no headroom at the end" % order)

        zero = np.zeros(len(t))

        def wave(n):
            if n == "0":
                return zero
            if n not in col:
                fail("net %s of a MOS device is not in the simulation" % n)
            return col[n]

        peak = worst_devices(devs, wave)
        for kind in ("lv", "hv"):
            v, dev = peak[kind]
            _, pair, at = peak_detail(terminals[dev], wave, t)
            k = int(np.searchsorted(t, at))
            log("powerup %s: %s peak %.3f V at %s (%s, %.3f us, vdd %.3f V, vddh %.3f V)"
                % (order, kind, v, dev, pair, at * 1e6, col["vdd"][k], col["vddh"][k]))
            figure("%s_%s_v" % (kind, order), v)
        peaks[order] = peak

    worst = worst_of_orders(peaks)
    log("powerup worst: lv %.3f V at %s (%s), hv %.3f V at %s (%s)" % (worst["lv"] + worst["hv"]))
    figure("powerup_lv_max_v", worst["lv"][0])
    figure("powerup_hv_max_v", worst["hv"][0])
    figure("mos_devices", len(devs))


if __name__ == "__main__":
    main()
