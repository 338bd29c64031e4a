"""Area (Specification, Definitions, Area): no block is drawn yet, so the figure is the summed
device area of the core times a layout factor.

Device area, from the netlist parameters: MOS  m * ng * (w/ng + 0.6 um) * (l + 0.72 um) (gate plus
contacted source and drain); rppd  m * w * (l + 1.72 um) (body plus the two contact heads); cap_cmim
m * (w + 1.2 um) * (l + 1.2 um) (plate plus its enclosure). LAYOUT_FACTOR = 3.0 stands for spacing,
wells, guard rings and wiring of undrawn analog blocks (stated in the datasheet); it gives way to the
drawn bounding box of each block once drawn.
"""
import os
import re
import sys

from netlist_walk import core_devices
from solsic_bench import CORE, figure, fail, log

LAYOUT_FACTOR = 3.0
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
    for name, kind, model, nets, p in core_devices(netlist, CORE):
        m = num(p.get("m", "1"))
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
    figure("core_um2", LAYOUT_FACTOR * sum(total.values()) * 1e12)


if __name__ == "__main__":
    main()
