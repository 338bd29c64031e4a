"""Runs vm_mismatch.sp over fixed seeds, two at a time: largest-carry DNL and full scale per axis."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
RUN = os.path.join(HERE, "..", "..", "build", "run_vm_mismatch")
KEYS = ("dnl_i", "dnl_q", "fs_i_ma", "fs_q_ma")


def run(seed):
    work = os.path.join(RUN, "seed%d" % seed)
    os.makedirs(work, exist_ok=True)
    deck = open(os.path.join(HERE, "vm_mismatch.sp")).read()
    deck = deck.replace(".option seed=1 ", ".option seed=%d " % seed)
    deck = deck.replace("../../build/", os.path.join(HERE, "..", "..", "build") + "/")
    open(os.path.join(work, "run.sp"), "w").write(deck)
    open(os.path.join(work, ".spiceinit"), "w").write(open(os.path.join(HERE, ".spiceinit")).read())
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    out = r.stdout + r.stderr
    got = dict(re.findall(r"^RES (\w+) (\S+)$", out, re.M))
    if r.returncode != 0 or re.search(r"transient op|stepping failed|error", out, re.I) or set(KEYS) - set(got):
        return seed, None
    return seed, {k: float(got[k]) for k in KEYS}


def main():
    seeds = [int(s) for s in sys.argv[1:]] or list(range(1, 11))
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(run, seeds))
    bad = [s for s, r in results if r is None]
    if bad:
        print("FAIL: seeds %s did not run" % bad)
        sys.exit(1)
    for s, r in results:
        print("seed%d " % s + " ".join("%s = %.4g" % (k, r[k]) for k in KEYS))
    for k in KEYS:
        v = [r[k] for _, r in results]
        m = sum(v) / len(v)
        sd = math.sqrt(sum((x - m) ** 2 for x in v) / (len(v) - 1))
        print("%s_mean = %.4g" % (k, m))
        print("%s_sigma = %.4g" % (k, sd))


if __name__ == "__main__":
    main()
