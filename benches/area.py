"""Core area: summed device area of the undrawn blocks times a layout factor."""
import os
import re
import sys

from netlist_walk import core_devices
from solsic_bench import CORE, figure, fail, log

# Device area from the netlist: MOS gate plus contacted source and drain, rppd body plus its two
# contact heads, cap_cmim plate plus enclosure. The factor stands for spacing, wells, guard rings and
# wiring; an inductor counts its own outline plus a 20 um keep-out instead.
LAYOUT_FACTOR = 3.0
KEEPOUT = 20e-6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def num(s):
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", s.strip().lower())
    if not m:
        fail("unparsed device parameter %r" % s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        fail("no SIGNOFF_NETLIST")
    total = {}
    direct = 0.0
    for name, kind, model, nets, p in core_devices(netlist, CORE):
        m = num(p.get("m", "1"))
        if kind == "ind":
            w, s, d, n = num(p["w"]), num(p["s"]), num(p["d"]), num(p["nr_r"])
            outline = d + 2 * n * (w + s) - 2 * s + 2 * KEEPOUT
            direct += m * outline * outline
            figure("inductor_%s_um2" % name.split(".")[1][1:], m * outline * outline * 1e12)
            continue
        w, l = num(p["w"]), num(p["l"])
        if kind in ("lv", "hv"):
            ng = num(p.get("ng", "1"))
            a = m * ng * (w / ng + 0.6e-6) * (l + 0.72e-6)
        elif kind == "res":
            a = m * w * (l + 1.72e-6)
        else:
            a = m * (w + 1.2e-6) * (l + 1.2e-6)
        blk = name.split(".")[1]
        total[blk] = total.get(blk, 0.0) + a
    if not total:
        fail("no device found")
    for blk, a in sorted(total.items()):
        log("area %s: %.0f um2 of devices" % (blk, a * 1e12))
        figure("devices_%s_um2" % blk[1:], a * 1e12)
    figure("core_um2", (LAYOUT_FACTOR * sum(total.values()) + direct) * 1e12)


if __name__ == "__main__":
    main()
