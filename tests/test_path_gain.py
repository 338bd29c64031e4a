"""Tests of the canceller path's large-signal gain measurement."""
import cmath
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import path_gain  # noqa: E402
import solsic_bench  # noqa: E402


def rot(mag, deg):
    return mag * cmath.exp(1j * math.radians(deg))


class Gain(unittest.TestCase):
    def test_known_gain(self):
        # 3 mA into out at -30 deg from 1.5 V at +10 deg: 2 mS at -40 deg
        g = path_gain.gain(rot(3e-3, -30), rot(1.5, 10))
        self.assertAlmostEqual(abs(g), 2e-3, delta=1e-9)
        self.assertAlmostEqual(math.degrees(cmath.phase(g)), -40, delta=1e-6)

    def test_zero_tap_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.gain(1e-3, 0j)

    def test_nan_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.gain(complex(float("nan"), 0), 1.5)


class Change(unittest.TestCase):
    def test_known_change(self):
        pct, deg = path_gain.change(rot(2e-3, 50), rot(1.96e-3, 53))
        self.assertAlmostEqual(pct, -2.0, delta=1e-6)
        self.assertAlmostEqual(deg, 3.0, delta=1e-6)

    def test_order_matters(self):
        # the transient over .ac, not the reverse: a swap changes the sign of both
        pct, deg = path_gain.change(rot(1.96e-3, 53), rot(2e-3, 50))
        self.assertAlmostEqual(pct, 100 * (2 / 1.96 - 1), delta=1e-6)
        self.assertAlmostEqual(deg, -3.0, delta=1e-6)

    def test_phase_across_180(self):
        pct, deg = path_gain.change(rot(1e-3, 179), rot(1e-3, -179))
        self.assertAlmostEqual(pct, 0.0, delta=1e-9)
        self.assertAlmostEqual(deg, 2.0, delta=1e-6)

    def test_zero_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.change(0j, 1e-3)
        with self.assertRaises(SystemExit):
            path_gain.change(1e-3, 0j)


class VectorError(unittest.TestCase):
    def test_known_error(self):
        # 2% down and 1 deg: |0.98 e^(j 1 deg) - 1| = 2.64%
        e = path_gain.error(rot(2e-3, 50), rot(1.96e-3, 51))
        self.assertAlmostEqual(e, 100 * abs(0.98 * cmath.exp(1j * math.radians(1)) - 1), delta=1e-9)
        self.assertAlmostEqual(e, 2.64, delta=0.01)

    def test_phase_alone(self):
        self.assertAlmostEqual(path_gain.error(1e-3, rot(1e-3, -1)), 100 * 2 * math.sin(math.radians(0.5)),
                               delta=1e-9)

    def test_zero_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.error(0j, 1e-3)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ({"sel": -0.4, "full": -2.5}, {"full": -2.5, "sel": -0.4}):
            self.assertEqual(path_gain.worst(values), (-2.5, "full"))
        for values in ({"sel": 1.2, "full": -0.3}, {"full": -0.3, "sel": 1.2}):
            self.assertEqual(path_gain.worst(values), (1.2, "sel"))

    def test_missing_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.worst({})
        with self.assertRaises(SystemExit):
            path_gain.worst({"sel": 0.2, "full": float("nan")})


class Stages(unittest.TestCase):
    AC = {"tap": 1.0, "x": 0.5, "b": 0.45, "gi": rot(0.2, -45), "gq": rot(0.2, 45), "out": rot(2e-3, -30)}

    def test_known_blocks(self):
        # the follower loses 4% and 1 deg; the polyphase and the divider hold; the VM loses 1%
        tr = dict(self.AC)
        tr["b"] = self.AC["b"] * rot(0.96, -1)
        tr["gi"] = self.AC["gi"] * rot(0.96, -1)
        tr["gq"] = self.AC["gq"] * rot(0.96, -1)
        tr["out"] = self.AC["out"] * rot(0.96 * 0.99, -1)
        r = path_gain.stages(self.AC, tr, (0, 63, -10))
        self.assertAlmostEqual(abs(r["buffer"]), 0.96, delta=1e-9)
        self.assertAlmostEqual(math.degrees(cmath.phase(r["buffer"])), -1, delta=1e-6)
        self.assertAlmostEqual(abs(r["divider"]), 1.0, delta=1e-9)
        self.assertAlmostEqual(abs(r["polyphase_i"]), 1.0, delta=1e-9)
        self.assertAlmostEqual(abs(r["polyphase_q"]), 1.0, delta=1e-9)
        self.assertAlmostEqual(abs(r["vm"]), 0.99, delta=1e-9)
        self.assertAlmostEqual(math.degrees(cmath.phase(r["vm"])), 0, delta=1e-6)

    def test_gates_weighted_by_code(self):
        # only the I gates lose 10%: at code 60,-20 the VM's drive falls by three quarters of that
        tr = dict(self.AC)
        tr["gi"] = self.AC["gi"] * 0.9
        r = path_gain.stages(self.AC, tr, (1, 60, -20))
        self.assertAlmostEqual(abs(r["vm"]), 1 / 0.925, delta=1e-9)
        self.assertAlmostEqual(abs(r["polyphase_i"]), 0.9, delta=1e-9)

    def test_missing_node_fails(self):
        tr = dict(self.AC)
        del tr["b"]
        with self.assertRaises(SystemExit):
            path_gain.stages(self.AC, tr, (0, 63, 63))

    def test_code_zero_fails(self):
        with self.assertRaises(SystemExit):
            path_gain.stages(self.AC, dict(self.AC), (0, 0, 0))


class ParseCode(unittest.TestCase):
    def test_given(self):
        self.assertEqual(path_gain.parse_code("2,-40,17"), (2, -40, 17))

    def test_garbled_fails(self):
        for text in ("1,61", "1,sixty,-13", "1,61,-13,0", "32,0,0", "0,64,0", ""):
            with self.assertRaises(SystemExit):
                path_gain.parse_code(text)


class Hold(unittest.TestCase):
    def test_sources_at_the_point(self):
        lines = path_gain.hold(0.5939931, 0.5938).splitlines()
        self.assertIn("Vsensep out_p holdp 0", lines)
        self.assertIn("Vholdp holdp 0 dc 0.5939931", lines)
        self.assertIn("Vsensen out_n holdn 0", lines)
        self.assertIn("Vholdn holdn 0 dc 0.5938", lines)


class WindowTone(unittest.TestCase):
    def test_gain_from_waves(self):
        # a current of 3 mA at -30 deg and a tap of 1.5 V at 10 deg, with a second harmonic and a
        # DC offset on each: the gain over whole periods reads 2 mS at -40 deg
        f, n, periods = 915e6, 1200, 6
        t = [k * periods / (n * f) for k in range(n + 1)]
        w = lambda a, deg, dc: [a * math.cos(2 * math.pi * f * x + math.radians(deg)) + 0.1 * a *
                                math.cos(4 * math.pi * f * x) + dc for x in t]
        i_out = solsic_bench.tone(t, w(3e-3, -30, 1e-3), f, t[0], t[-1])
        v_tap = solsic_bench.tone(t, w(1.5, 10, 0.0), f, t[0], t[-1])
        g = path_gain.gain(i_out, v_tap)
        self.assertAlmostEqual(abs(g), 2e-3, delta=2e-6)
        self.assertAlmostEqual(math.degrees(cmath.phase(g)), -40, delta=0.05)


class Windows(unittest.TestCase):
    F = path_gain.F
    T = 1 / path_gain.F

    def write(self, path, periods, settle=0.0, garble=False, tau=2.0):
        """wrdata columns as the transient writes them: 1.5 V peak per tap pin at 10 deg, 3 mA
        differential at -30 deg into out (2 mS at -40 deg), each stage a scaled copy of the tap;
        settle adds a share of the current that decays with tau periods."""
        waves = {"out": (1.5e-3, -30, 2e-3), "outn": (-1.5e-3, -30, 2e-3)}
        for key, scale in (("tap", 1.0), ("x", 0.3), ("b", 0.25), ("gi", 0.06), ("gq", 0.06), ("rx", 0.0)):
            waves[key + "p"] = (0.75 * scale, 10, 1.0)
            waves[key + "n"] = (-0.75 * scale, 10, 1.0)
        n = periods * path_gain.STEPS
        with open(path, "w") as f:
            for k in range(n + 1):
                t = k * self.T / path_gain.STEPS
                row = []
                for key, _ in path_gain.COLUMNS:
                    a, deg, dc = waves[key]
                    if key in ("out", "outn"):
                        a *= 1 + settle * math.exp(-t / (tau * self.T))
                    row += [t, dc + a * math.cos(2 * math.pi * self.F * t + math.radians(deg))]
                f.write(" ".join("%.9e" % x for x in row) + "\n")
            if garble:
                f.write("1.0e-08 nan? 3\n")

    def test_known_gain(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "w.txt")
            self.write(p, 8)
            last, pin, moved, swing = path_gain.windows(p, 8 * self.T)
        g = path_gain.gain(last["out"], last["tap"])
        self.assertAlmostEqual(abs(g), 2e-3, delta=2e-7)
        self.assertAlmostEqual(math.degrees(cmath.phase(g)), -40, delta=0.01)
        self.assertAlmostEqual(abs(last["b"] / last["tap"]), 0.25, delta=1e-5)
        self.assertAlmostEqual(pin, 0.75, delta=1e-4)
        self.assertLess(moved, 1e-5)
        self.assertAlmostEqual(swing["b"][0], 2 * 0.75 * 0.25, delta=1e-3)
        self.assertAlmostEqual(swing["b"][1], 1.0, delta=1e-3)

    def test_unsettled_moves(self):
        # four windows, the decay's time constant half a window: 5% decays from e^-4 to e^-6 over
        # the window before and on to e^-8 over the last, about 0.08% apart
        w = path_gain.WINDOW
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "w.txt")
            self.write(p, 4 * w, settle=0.05, tau=w / 2)
            _, _, moved, _ = path_gain.windows(p, 4 * w * self.T)
        self.assertGreater(moved, 0.3 * path_gain.SETTLED)
        self.assertLess(moved, 3 * path_gain.SETTLED)

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "w.txt")
            self.write(p, 8, garble=True)
            with self.assertRaises(SystemExit):
                path_gain.windows(p, 8 * self.T)

    def test_missing_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(SystemExit):
                path_gain.windows(os.path.join(d, "none.txt"), 8 * self.T)


if __name__ == "__main__":
    unittest.main()
