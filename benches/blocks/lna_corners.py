#!/usr/bin/env python3
"""Runs lna_corners.sp at the named corners and prints the Norton current's spread and the ratings."""
import os, re, subprocess, sys, itertools

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
RUN = os.path.join(ROOT, "build", "run_lna")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def deck(corner, bias, param):
    s = open(os.path.join(HERE, "lna_corners.sp")).read()
    s = s.replace(".include corner_tt.inc", ".include %s/corner_%s.inc" % (HERE, corner))
    s = s.replace("../../", ROOT + "/")
    if bias:
        s = s.replace(ROOT + "/build/netlist/bias.spice", os.path.abspath(bias))
    if param:
        s = s.replace(".option method", ".param %s\n.option method" % param, 1)
    s = s.replace("lna_corners_op_nodes.txt", os.path.join(RUN, "lna_corners_%s_nodes.txt" % corner))
    return s


def lv_devices(paths):
    """(name, nodes, subckt-instance prefix) of every sg13_lv MOS in the cells lna and bias."""
    subs = {}
    cur = None
    for p in paths:
        for line in open(p):
            t = line.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                cur = t[1]; subs[cur] = {"pins": t[2:], "lines": []}
            elif t[0].lower() == ".ends":
                cur = None
            elif cur and t[0][0] in "Xx":
                subs[cur]["lines"].append(t)
    devs = []

    def walk(sub, prefix, netmap):
        for t in subs[sub]["lines"]:
            model = [w for w in t[1:] if "=" not in w]
            m = model[-1]
            nodes = model[:-1]
            name = t[0].lower()
            mapped = [netmap.get(n, (prefix + "." + n) if n not in ("0",) else "0") for n in nodes]
            if m.startswith("sg13_lv_"):
                devs.append((prefix + "." + name, mapped))
            elif m in subs:
                walk(m, prefix + "." + name, dict(zip(subs[m]["pins"], mapped)))
    top = {"lna": ("x1", "rx_p rx_n fb_p fb_n out_p out_n vbp vdd vss"),
           "bias": ("xb", "ibias sic_en vbp ivm vbh vbx vgr vdd vddh vss")}
    for sub, (inst, pins) in top.items():
        walk(sub, inst, dict(zip(subs[sub]["pins"], pins.split())))
    return devs


def ratings(corner, bias):
    v = {}
    for line in open(os.path.join(RUN, "lna_corners_%s_nodes.txt" % corner)):
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if m:
            try:
                v[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    v["0"] = 0.0
    paths = [os.path.join(ROOT, "build", "netlist", "lna.spice"),
             os.path.abspath(bias) if bias else os.path.join(ROOT, "build", "netlist", "bias.spice")]
    worst, where = 0.0, ""
    for name, nodes in lv_devices(paths):
        vals = []
        for n in nodes:
            key = n.lower()
            if key == "vss":
                vals.append(0.0); continue
            if key not in v:
                key = key if key in v else key
            if key not in v:
                raise SystemExit("ratings: no voltage for node %s of %s" % (n, name))
            vals.append(v[key])
        d = max(a - b for a, b in itertools.permutations(vals, 2))
        if d > worst:
            worst, where = d, name
    return worst, where


def main():
    args = sys.argv[1:]
    bias = param = None
    corners = []
    while args:
        a = args.pop(0)
        if a == "--bias":
            bias = args.pop(0)
        elif a == "--param":
            param = args.pop(0)
        else:
            corners.append(a)
    corners = corners or CORNERS
    os.makedirs(RUN, exist_ok=True)
    res = {}
    for c in corners:
        path = os.path.join(RUN, "lna_corners_%s.sp" % c)
        open(path, "w").write(deck(c, bias, param))
        log = os.path.join(RUN, "lna_corners_%s.log" % c)
        subprocess.run(["ngspice", "-b", path, "-o", log], cwd=HERE,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        txt = open(log).read()
        fig = {}
        if "==== lna_corners figures" in txt:
            for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", txt.split("==== lna_corners figures")[1], re.M):
                fig[m.group(1)] = float(m.group(2))
        try:
            fig["lv_peak_v"], dev = ratings(c, bias)
        except (OSError, SystemExit) as e:
            print("ratings %s: %s" % (c, e))
        res[c] = fig
        print("---- corner %s (log %s)" % (c, os.path.relpath(log, ROOT)))
        if not fig:
            print("no figures: see the log")
        for k, val in fig.items():
            print("%s = %.4g" % (k, val))
    if "tt" in res and res["tt"].get("i_norton_ma"):
        print("---- Norton current against tt (limit +-12 %)")
        for c in corners:
            if res[c].get("i_norton_ma"):
                print("i_norton_dev_%s_pct = %.2f" % (c, 100 * (res[c]["i_norton_ma"] / res["tt"]["i_norton_ma"] - 1)))


if __name__ == "__main__":
    main()
