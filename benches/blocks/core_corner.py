"""Runs core_corner.sp at the named block-bench corners, two at a time, and prints its figures."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "..", "..", "build", "run_core_corner")
BAD = re.compile(r"(transient op|source stepping failed|timestep too small|error)", re.I)


def run(corner):
    deck = open(os.path.join(HERE, "core_corner.sp")).read()
    deck = deck.replace(".include corner_tt.inc", ".include %s/corner_%s.inc" % (HERE, corner))
    deck = deck.replace("../../", os.path.join(HERE, "..", "..") + "/").replace(".include ../harness.inc",
                                                                               ".include %s/../harness.inc" % HERE)
    work = os.path.join(RUN, corner)
    os.makedirs(work, exist_ok=True)
    os.makedirs(os.path.join(work, "design"), exist_ok=True)
    off = os.path.join(work, "design", "offcore")
    if not os.path.exists(off):
        os.symlink(os.path.join(HERE, "..", "..", "design", "offcore"), off)
    open(os.path.join(work, "run.sp"), "w").write(deck)
    open(os.path.join(work, ".spiceinit"), "w").write(open(os.path.join(HERE, ".spiceinit")).read())
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    out = r.stdout + r.stderr
    bad = [l for l in out.splitlines() if BAD.search(l) and "gmin stepping completed" not in l]
    if r.returncode != 0 or bad:
        return corner, None, (bad or [out[-300:]])[:3]
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    return corner, figs, []


def main():
    corners = sys.argv[1:] or ["tt"]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(run, corners))
    fail = False
    for corner, figs, bad in results:
        if figs is None or len(figs) < 11:
            print("%s: FAIL %s" % (corner, "; ".join(bad) or "missing figures"))
            fail = True
            continue
        for k, v in figs.items():
            print("%s.%s = %s" % (corner, k, v))
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
