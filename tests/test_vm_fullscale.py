"""Tests of the vm_fullscale deck's figures, on a stand-in vm of known transconductance."""
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = os.path.join(ROOT, "benches", "vm_fullscale.sp")
STUB = os.path.join(HERE, "cases", "vm_fullscale_stub.sp")


def run(gmi, gmq, stub=True):
    """The deck as signoff would run it at 1.2 V, with the stand-ins; returns its printed figures."""
    with open(DECK) as f:
        deck = f.read().split("\n", 1)
    head = [deck[0], ".param vdd=1.2 gmi=%g gmq=%g" % (gmi, gmq)]
    if stub:
        head.append(".include %s" % STUB)
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "run.sp")
        with open(path, "w") as f:
            f.write("\n".join(head) + "\n" + deck[1])
        out = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=120)
    figures = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", out.stdout, re.M):
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return figures


class FullScale(unittest.TestCase):
    # 0.1 V peak per side on a pair is 0.2 V across it: gm x 0.1 V per side, in mA
    def test_i_weaker(self):
        f = run(17.5e-3, 20e-3)
        self.assertAlmostEqual(f["i_axis_ma"], 1.75, places=3)
        self.assertAlmostEqual(f["q_axis_ma"], 2.0, places=3)
        self.assertAlmostEqual(f["fullscale_ma"], 1.75, places=3)

    def test_q_weaker(self):
        f = run(20e-3, 17.5e-3)
        self.assertAlmostEqual(f["fullscale_ma"], 1.75, places=3)

    def test_swapped_sign(self):
        f = run(-17.5e-3, 20e-3)
        self.assertAlmostEqual(f["fullscale_ma"], -1.75, places=3)

    def test_dc(self):
        # 0.65 V on each out across 100 ohm
        self.assertAlmostEqual(run(17.5e-3, 20e-3)["dc_per_side_ma"], 6.5, places=3)

    def test_missing_vm(self):
        self.assertNotIn("fullscale_ma", run(17.5e-3, 20e-3, stub=False))


if __name__ == "__main__":
    unittest.main()
