#!/usr/bin/env python3
"""Runs cmfeed_corners.sp at the named corners, two at a time, with the cell's noise share."""
import os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
RUN = os.path.join(ROOT, "build", "run_cmfeed")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FIGURES = re.compile(r"^(\w+) = (\S+)$")


def read_raw(path):
    """Names and points of an ngspice ASCII raw file (real values)."""
    lines = open(path).read().split("\n")
    i = lines.index("Variables:") + 1
    names = []
    while not lines[i].startswith("Values:"):
        names.append(lines[i].split()[1])
        i += 1
    values = [float(x.split()[-1]) for x in lines[i + 1:] if x.strip()]
    n = len(names)
    if not names or len(values) % n:
        raise ValueError("garbled raw file %s" % path)
    return names, [dict(zip(names, values[k*n:(k+1)*n])) for k in range(len(values)//n)]


def noise_share(path, freqs=(860e6, 915e6, 960e6)):
    """Output noise power of the cell's devices (x2) over the LNA's devices (x1), per frequency.
    OSDI devices carry a total and components named total_suffix: only totals are summed."""
    names, points = read_raw(path)
    devices = [x for x in names if x.startswith("onoise_") and x != "onoise_spectrum"]
    totals = [x for x in devices if not any(x.startswith(o + "_") for o in devices if o != x)]
    cell = [x for x in totals if ".x2." in x]
    lna = [x for x in totals if ".x1." in x]
    if not cell or not lna:
        raise ValueError("no per-device noise in %s" % path)
    shares = []
    for f in freqs:
        p = min(points, key=lambda q: abs(q["frequency"] - f))
        if abs(p["frequency"] - f) > 1e3:
            raise ValueError("no point at %g Hz in %s" % (f, path))
        shares.append(sum(p[x]**2 for x in cell) / sum(p[x]**2 for x in lna))
    return shares


def run(corner, lna, cell):
    work = os.path.join(RUN, corner)
    os.makedirs(work, exist_ok=True)
    s = open(os.path.join(HERE, "cmfeed_corners.sp")).read()
    s = s.replace(".include corner_tt.inc", ".include %s/corner_%s.inc" % (HERE, corner))
    s = s.replace("../../build/netlist/lna.spice", lna).replace("../../build/netlist/cmfeed.spice", cell)
    s = s.replace("../../", ROOT + "/")
    open(os.path.join(work, "deck.sp"), "w").write(s)
    subprocess.run(["cp", os.path.join(HERE, ".spiceinit"), work], check=True)
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                         timeout=1800).stdout
    open(os.path.join(work, "deck.log"), "w").write(log)
    if "transient op" in log.lower():
        raise RuntimeError("%s: an operating point fell back to transient op" % corner)
    figures = dict(m.groups() for m in map(FIGURES.match, log.splitlines()) if m)
    for state in ("off", "on"):
        for f, share in zip(("860", "915", "960"), noise_share(os.path.join(work, "noise_%s.raw" % state))):
            figures["noise_share_%s_%s" % (f, state)] = "%.4f" % share
    return corner, figures


def main(argv):
    lna = os.path.join(ROOT, "build", "netlist", "lna.spice")
    cell = os.path.join(ROOT, "build", "netlist", "cmfeed.spice")
    while argv and argv[0].startswith("--"):
        opt, val, argv = argv[0], argv[1], argv[2:]
        if opt == "--lna":
            lna = os.path.abspath(val)
        elif opt == "--cmfeed":
            cell = os.path.abspath(val)
        else:
            raise SystemExit("unknown option %s" % opt)
    corners = argv or CORNERS
    with ThreadPoolExecutor(max_workers=2) as pool:
        for corner, figures in pool.map(lambda c: run(c, lna, cell), corners):
            print("==== cmfeed_corners %s (schematic)" % corner)
            for k, v in figures.items():
                print("%s = %s" % (k, v))


if __name__ == "__main__":
    main(sys.argv[1:])
