#!/usr/bin/env python3
"""The VM's share of the added noise, split into pair devices, tails, source resistors and logic.
Reads a noise run folder of signoff (noise_dis.raw, noise_en.raw, cells.spice with the drawn VM)."""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from solsic_bench import read_raw  # noqa: E402
from noise_post import POINTS, powers  # noqa: E402

GATES = re.compile(r"^g[iq]_[pn]$")
TAILS = re.compile(r"^[iq]_t[sc]\d$")
ROLES = ("pair", "tail", "resistor", "logic", "other")


def roles(netlist_text):
    """{instance name in lower case: role} of the VM's devices, from its .subckt: a MOS device whose
    gate is a VM gate net is a pair device, one whose gate is a slice's tail line a tail, an rppd a
    source resistor, any other MOS device logic."""
    m = re.search(r"^\.subckt vm\s.*?^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("no .subckt vm")
    got = {}
    for line in m.group(0).splitlines()[1:]:
        f = line.split()
        if len(f) < 5 or not f[0][:1] in "xX":
            continue
        name = f[0].lower()
        if f[4] == "rppd":
            got[name] = "resistor"
        elif len(f) >= 6 and f[5].startswith("sg13_"):
            gate = f[2]
            got[name] = "pair" if GATES.match(gate) else "tail" if TAILS.match(gate) else "logic"
    if not got:
        raise ValueError("no devices in .subckt vm")
    return got


def role_of(generator, table):
    """The role of a noise generator of the VM (onoise_n.xcore.xvm.x12.nsg13_lv_nmos gives x12's;
    a plain resistor such as the extraction's 1e15 ohm on a floating net is other), None outside
    the VM."""
    parts = generator.split(".")
    if len(parts) < 4 or parts[1:3] != ["xcore", "xvm"]:
        return None
    if parts[0] == "onoise_r" and len(parts) == 4:
        return "other"
    inst = parts[3]
    if inst not in table:
        raise ValueError("generator %s of an unknown VM device" % generator)
    return table[inst]


def split(dis, en, table):
    """The VM's added noise per role over the LNA's own output noise, as noise_post's shares read a
    block: dis and en are (total, source, generators) of the disabled and enabled states."""
    td, sd, gd = dis
    te, se, ge = en
    g = se / sd
    lna = g * td
    added = dict.fromkeys(ROLES, 0.0)
    for n in set(gd) | set(ge):
        r = role_of(n, table)
        if r is not None:
            added[r] += ge.get(n, 0.0) - g * gd.get(n, 0.0)
    return {r: a / lna for r, a in added.items()}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: vm_noise_split.py NOISE_RUN_FOLDER")
    d = sys.argv[1]
    try:
        table = roles(open(os.path.join(d, "cells.spice")).read())
        dis = read_raw(os.path.join(d, "noise_dis.raw"))
        en = read_raw(os.path.join(d, "noise_en.raw"))
        for f, i in sorted(POINTS.items()):
            part = split(powers(dis, i), powers(en, i), table)
            print("%d MHz: " % f + ", ".join("%s %.3f" % (r, part[r]) for r in ROLES) +
                  ", VM %.3f" % sum(part.values()))
    except (OSError, ValueError) as e:
        sys.exit("vm_noise_split: %s" % e)
    print("devices: " + ", ".join("%s %d" % (r, sum(1 for x in table.values() if x == r)) for r in ROLES))


if __name__ == "__main__":
    main()
