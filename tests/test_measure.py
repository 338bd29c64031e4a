"""Tests of the measurement code that the benches use."""
import cmath
import math
import os
import struct
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches", "blocks"))

import cancel  # noqa: E402
import netlist_walk  # noqa: E402
import noise_post  # noqa: E402
import powerup  # noqa: E402
import ratings  # noqa: E402
import solsic_bench  # noqa: E402
import stb_post  # noqa: E402
import trim  # noqa: E402
import vm_margins  # noqa: E402
import vm_noise_split  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_raw(path, names, rows):
    """A binary ngspice raw file of real vectors, as ngspice writes one."""
    head = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves",
            "Flags: real", "No. Variables: %d" % len(names), "No. Points: %d" % len(rows),
            "Variables:"]
    head += ["\t%d\t%s\tvoltage" % (i, n) for i, n in enumerate(names)]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        for r in rows:
            f.write(struct.pack("<%dd" % len(r), *r))


class Tone(unittest.TestCase):
    def wave(self, amp, deg, f=915e6, periods=8, n=400):
        t = [k / (n * f) * periods for k in range(n + 1)]
        v = [amp * math.cos(2 * math.pi * f * x + math.radians(deg)) + 0.05 * math.cos(4 * math.pi * f * x)
             + 0.2 for x in t]
        return t, v

    def test_amplitude_and_phase(self):
        t, v = self.wave(0.3, 40.0)
        z = solsic_bench.tone(t, v, 915e6, t[0], t[-1])
        self.assertAlmostEqual(abs(z), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(math.degrees(cmath.phase(z)), 40.0, delta=0.1)

    def test_negative_phase(self):
        t, v = self.wave(0.12, -110.0)
        z = solsic_bench.tone(t, v, 915e6, t[0], t[-1])
        self.assertAlmostEqual(abs(z), 0.12, delta=0.12e-3)
        self.assertAlmostEqual(math.degrees(cmath.phase(z)), -110.0, delta=0.1)

    def test_window_between_points(self):
        # a coarse, uneven grid whose points miss both edges of a 4-period window
        f = 915e6
        t = [0.0]
        while t[-1] < 10 / f:
            t.append(t[-1] + (1 / 40 if len(t) % 2 else 1 / 27) / f)
        v = [0.2 * math.cos(2 * math.pi * f * x + 1.0) for x in t]
        z = solsic_bench.tone(t, v, f, 2.013 / f, 6.013 / f)
        self.assertAlmostEqual(abs(z), 0.2, delta=0.2 * 0.002)

    def test_window_outside_run_fails(self):
        t, v = self.wave(0.3, 0.0)
        with self.assertRaises(SystemExit):
            solsic_bench.tone(t, v, 915e6, t[0], t[-1] * 1.5)

    def test_too_few_points_fail(self):
        t, v = self.wave(0.3, 0.0, n=10)
        with self.assertRaises(SystemExit):
            solsic_bench.tone(t, v, 915e6, t[0], t[-1])


class NoiseShares(unittest.TestCase):
    # a device total with two components, a plain resistor with its parts, the two source halves
    NAMES = ["onoise_spectrum", "onoise_rsp", "onoise_rsp_thermal", "onoise_rsn", "onoise_rsn_thermal",
             "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos", "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos_igig", "onoise_n.xcore.xvm.xr1.nr1",
             "onoise_n.xcore.xvm.xr1.nr1_body"]

    def plot(self, src, lna, vm):
        p = {"onoise_rsp": [math.sqrt(src / 2)], "onoise_rsp_thermal": [math.sqrt(src / 2)],
             "onoise_rsn": [math.sqrt(src / 2)], "onoise_rsn_thermal": [math.sqrt(src / 2)],
             "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos": [math.sqrt(lna)],
             "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos_idid": [math.sqrt(0.7 * lna)],
             "onoise_n.xcore.xlna.xm1.nsg13_lv_nmos_igig": [math.sqrt(0.3 * lna)],
             "onoise_n.xcore.xvm.xr1.nr1": [math.sqrt(vm)], "onoise_n.xcore.xvm.xr1.nr1_body": [math.sqrt(vm)]}
        p["onoise_spectrum"] = [math.sqrt(src + lna + vm)]
        return p

    def test_totals_only(self):
        got = sorted(noise_post.device_totals(self.NAMES))
        self.assertEqual(got, ["onoise_n.xcore.xlna.xm1.nsg13_lv_nmos", "onoise_n.xcore.xvm.xr1.nr1",
                               "onoise_rsn", "onoise_rsp"])

    def test_known_shares(self):
        # enabled: gain down 3 dB (source and LNA halve), the VM adds 0.1
        dis = noise_post.powers(self.plot(1.0, 0.5, 0.0), 0)
        en = noise_post.powers(self.plot(0.5, 0.25, 0.1), 0)
        part, g = noise_post.shares(dis, en)
        self.assertAlmostEqual(g, 0.5)
        self.assertAlmostEqual(part["vm"], 0.1 / 0.75)
        self.assertAlmostEqual(part["lna"], 0.0)
        self.assertAlmostEqual(part["bench"], 0.0)

    def test_double_count_fails(self):
        p = self.plot(1.0, 0.5, 0.1)
        p["onoise_n.xcore.xvm.xr2"] = [math.sqrt(0.1)]
        with self.assertRaises(SystemExit):
            noise_post.powers(p, 0)

    def test_missing_source_fails(self):
        p = self.plot(1.0, 0.5, 0.1)
        del p["onoise_rsn"], p["onoise_rsn_thermal"]
        with self.assertRaises(SystemExit):
            noise_post.powers(p, 0)

    def test_worst_frequency_both_orders(self):
        low = (noise_post.powers(self.plot(1.0, 0.5, 0.0), 0), noise_post.powers(self.plot(1.0, 0.5, 0.1), 0))
        high = (noise_post.powers(self.plot(1.0, 0.6, 0.0), 0), noise_post.powers(self.plot(1.0, 0.6, 0.9), 0))
        for pts in ({860: low, 960: high}, {860: high, 960: low}):
            (pen, f), nf = noise_post.worst_penalty(pts)
            self.assertEqual(pts[f], high)
            self.assertAlmostEqual(pen, 10 * math.log10(2.5 / 1.6))
            self.assertAlmostEqual(nf, 10 * math.log10(1.6))

    def test_unseen_device(self):
        devs = [("xcore.xlna.xm1", "lv", "sg13_lv_nmos", [], {}), ("xcore.xvm.xm9", "lv", "sg13_lv_nmos", [], {}),
                ("xcore.xvm.xc1", "cap", "cap_cmim", [], {})]
        lost = noise_post.unseen_devices(devs, noise_post.device_totals(self.NAMES))
        self.assertEqual(lost, ["xcore.xvm.xm9"])


class RawFiles(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.raw")
            write_raw(p, ["frequency", "onoise_spectrum"], [[1e9, 2e-9], [2e9, 3e-9]])
            v = solsic_bench.read_raw(p)
            self.assertEqual(list(v["onoise_spectrum"]), [2e-9, 3e-9])

    def test_garbled_fails(self):
        with self.assertRaises(SystemExit):
            solsic_bench.read_raw(os.path.join(CASES, "garbled.raw"))

    def test_missing_fails(self):
        with self.assertRaises(SystemExit):
            solsic_bench.read_raw(os.path.join(CASES, "no_such.raw"))

    def test_short_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.raw")
            write_raw(p, ["frequency", "onoise_spectrum"], [[1e9, 2e-9]])
            with open(p, "r+b") as f:
                f.seek(0, 2)
                f.truncate(f.tell() - 4)
            with self.assertRaises(SystemExit):
                solsic_bench.read_raw(p)


class LeakChange(unittest.TestCase):
    def test_known_change(self):
        self.assertAlmostEqual(cancel.leak_change(0.2, 0.19j), -5.0, 9)
        self.assertAlmostEqual(cancel.leak_change(0.19j, 0.2), 100 * (0.2 / 0.19 - 1), 9)

    def test_zero_fails(self):
        with self.assertRaises(SystemExit):
            cancel.leak_change(0.0, 0.2)
        with self.assertRaises(SystemExit):
            cancel.leak_change(0.2, float("nan"))


class Settling(unittest.TestCase):
    def test_own_move(self):
        # 2% of itself settles, 4% does not without a carrier
        ok, own, carrier = cancel.settled(1.0 + 0j, 0.98 + 0j)
        self.assertTrue(ok)
        self.assertAlmostEqual(own, 0.02, delta=1e-12)
        self.assertIsNone(carrier)
        self.assertFalse(cancel.settled(1.0, 0.96)[0])

    def test_carrier_bounds_a_deep_null(self):
        # a 1 mV residue moving 0.1 mV: 10% of itself, 0.05% of a 200 mV carrier settles; 0.3 mV
        # (0.15%) does not
        ok, own, carrier = cancel.settled(1e-3, 1.1e-3j * -1j, 0.2j)
        self.assertTrue(ok)
        self.assertAlmostEqual(own, 0.1, delta=1e-9)
        self.assertAlmostEqual(carrier, 5e-4, delta=1e-9)
        self.assertFalse(cancel.settled(1e-3, 1.3e-3, 0.2)[0])

    def test_zero_fails(self):
        with self.assertRaises(SystemExit):
            cancel.settled(0j, 1e-3)
        with self.assertRaises(SystemExit):
            cancel.settled(1e-3, 1e-3, 0.0)

    def test_worse_reading_both_orders(self):
        self.assertEqual(cancel.larger(1e-3, 2e-3j), 2e-3j)
        self.assertEqual(cancel.larger(2e-3j, 1e-3), 2e-3j)
        self.assertEqual(cancel.smaller(0.2, 0.19j), 0.19j)
        self.assertEqual(cancel.smaller(0.19j, 0.2), 0.19j)


class VmDevices(unittest.TestCase):
    DEVICES = [
        ("xcore.xvm.x1", "lv", "sg13_lv_nmos", ["out_n", "xcore.gq_n", "xcore.xvm.n1", "0"], {}),
        ("xcore.xvm.x2", "lv", "sg13_lv_nmos", ["0", "xcore.xvm.i_tc1", "xcore.xvm.n2", "0"], {}),
        ("xcore.xvm.xui0.xm1", "lv", "sg13_lv_nmos", ["xcore.xvm.xui0.sa1", "xcore.gi_p", "out_p", "0"], {}),
        ("xcore.xvm.xui0.xm3", "lv", "sg13_lv_nmos", ["xcore.xvm.xui0.sa1", "xcore.xvm.q_ts0", "0", "0"], {}),
        ("xcore.xvm.x9", "lv", "sg13_lv_nmos", ["0", "0", "0", "0"], {}),
        ("xcore.xlna.xm1", "lv", "sg13_lv_nmos", ["out_p", "xcore.gi_p", "0", "0"], {}),
        ("xcore.xvm.x3", "lv", "sg13_lv_pmos", ["out_p", "xcore.gi_p", "vdd", "vdd"], {}),
    ]

    def test_roles_either_way_round(self):
        self.assertEqual(netlist_walk.vm_roles(self.DEVICES),
                         [("xcore.xvm.x1", "pair", "q"), ("xcore.xvm.x2", "tail", "i"),
                          ("xcore.xvm.xui0.xm1", "pair", "i"), ("xcore.xvm.xui0.xm3", "tail", "q")])

    def test_least_both_orders(self):
        self.assertEqual(vm_margins.least([47.0, 52.0], ["a", "b"]), (47.0, "a"))
        self.assertEqual(vm_margins.least([52.0, 47.0], ["a", "b"]), (47.0, "b"))

    def test_least_missing_fails(self):
        with self.assertRaises(SystemExit):
            vm_margins.least([], [])
        with self.assertRaises(SystemExit):
            vm_margins.least([1.0], ["a", "b"])

    def test_conducting_drops_off_devices(self):
        self.assertEqual(vm_margins.conducting([1, 2, 3], [95e-6, 1e-9, 90e-6]), [1, 3])
        self.assertEqual(vm_margins.conducting([1, 2, 3], [1e-9, 90e-6, 95e-6]), [2, 3])

    def test_conducting_none_fails(self):
        with self.assertRaises(SystemExit):
            vm_margins.conducting([1, 2], [0.0, 0.0])


class TrimJump(unittest.TestCase):
    def search(self, zero, c=(1, 40, -10)):
        gi, gq = 0.01 + 0.002j, -0.003 + 0.012j
        t = object.__new__(trim.Trim)
        t.out = {}
        for i in range(c[1] - 1, c[1] + 2):
            for q in range(c[2] - 1, c[2] + 2):
                t.out[(c[0], i, q)] = (i - zero[0]) * gi + (q - zero[1]) * gq
        return t.local_zero(c)

    def test_jumps_to_the_zero(self):
        self.assertEqual(self.search((45, -7)), (1, 45, -7))
        self.assertEqual(self.search((37, -12)), (1, 37, -12))

    def test_jump_is_limited(self):
        self.assertEqual(self.search((60, -30)), (1, 48, -18))

    def test_full_scale_stays(self):
        t = object.__new__(trim.Trim)
        t.out = {}
        self.assertEqual(t.local_zero((0, 63, 5)), (0, 63, 5))


class SameCalibration(unittest.TestCase):
    def test_agreeing(self):
        # within the six digits that echo prints
        trim.same_calibration(1.52362, 35.5782, 1.5236187, 35.57824)
        trim.same_calibration(2.0, -179.999, 2.0, 180.0)

    def test_factor_two_fails(self):
        with self.assertRaises(SystemExit):
            trim.same_calibration(4.0, 160.0, 2.0, 160.0)
        with self.assertRaises(SystemExit):
            trim.same_calibration(2.0, 160.0, 4.0, 160.0)

    def test_sign_or_phase_fails(self):
        with self.assertRaises(SystemExit):
            trim.same_calibration(-2.0, 160.0, 2.0, 160.0)
        with self.assertRaises(SystemExit):
            trim.same_calibration(2.0, -20.0, 2.0, 160.0)
        with self.assertRaises(SystemExit):
            trim.same_calibration(2.0, 160.01, 2.0, 160.0)
        with self.assertRaises(SystemExit):
            trim.same_calibration(2.0001, 160.0, 2.0, 160.0)


class PinLevels(unittest.TestCase):
    def levels(self, d, i, q):
        out = {}
        for line in solsic_bench.pin_lines(d, i, q).splitlines():
            name, level = line.split("@")[1].split("[dc] = ")
            out[name] = int(level.split()[0])
        return out

    def test_known_code(self):
        p = self.levels(5, -3, 40)
        self.assertEqual([p["vd%d" % k] for k in range(5)], [1, 0, 1, 0, 0])
        self.assertEqual((p["visg"], p["vqsg"]), (1, 0))
        self.assertEqual([p["vim%d" % k] for k in range(6)], [1, 1, 0, 0, 0, 0])
        self.assertEqual([p["vqm%d" % k] for k in range(6)], [0, 0, 0, 1, 0, 1])

    def test_sign_either_axis(self):
        self.assertEqual(self.levels(0, 7, -7)["visg"], 0)
        self.assertEqual(self.levels(0, 7, -7)["vqsg"], 1)

    def test_every_pin_once(self):
        self.assertEqual(len(solsic_bench.pin_lines(0, 0, 0).splitlines()), 19)

    def test_out_of_range_fails(self):
        for bad in ((32, 0, 0), (0, 64, 0), (0, 0, -64), (-1, 0, 0), (0, 2.5, 0)):
            with self.assertRaises(SystemExit):
                solsic_bench.pin_lines(*bad)


class NodesetGuess(unittest.TestCase):
    PRINTED = "\n".join(["out_p = 5.9399045110e-01", "vvdd#branch = -2.1e-02",
                         "n.xcore.xm1.nsg13_lv_nmos#gp = 9.6e-01", "i_mag3 = 1.2",
                         "xcore.xvm.xui1[0].sa1 = 3.86e-01", "xcore.xcdiv.xsw3.bot = 1.1e-01"] +
                        ["xcore.xbias.x1[0].n%d = -3.8624366886e-01" % k for k in range(10)])

    def test_nodes_only(self):
        lines = solsic_bench.nodeset_lines(self.PRINTED).splitlines()
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith(".nodeset v(out_p)=0.59399 v(xcore.xbias.x1[0].n0)=-0.386244"))
        for skipped in ("#", "i_mag3", "xvm", "xcdiv"):
            self.assertNotIn(skipped, " ".join(lines))

    def test_garbled_value_fails(self):
        with self.assertRaises(SystemExit):
            solsic_bench.nodeset_lines(self.PRINTED + "\nout_n = 0.5.9\n")

    def test_empty_fails(self):
        with self.assertRaises(SystemExit):
            solsic_bench.nodeset_lines("Note: no convergence\n")

    def test_voltages_kept(self):
        # every node voltage, those that move with the code too, and no branch current
        got = solsic_bench.node_voltages(self.PRINTED)
        self.assertAlmostEqual(got["out_p"], 0.5939904511, delta=1e-12)
        self.assertAlmostEqual(got["i_mag3"], 1.2, delta=1e-12)
        self.assertNotIn("vvdd#branch", got)

    def test_nodesets_only_in_the_core_harness(self):
        d = tempfile.mkdtemp()
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(d, name), "w").write("* empty\n")
        env_vars = {"SIGNOFF_HEADER": os.path.join(d, "header.spice"),
                    "SIGNOFF_NETLIST": os.path.join(d, "cells.spice"), "SIGNOFF_DIR": os.path.join(d, "run")}
        saved = {k: os.environ.get(k) for k in env_vars}
        os.environ.update(env_vars)
        try:
            env = solsic_bench.Env()
        finally:
            for k, v in saved.items():
                if v is None:
                    del os.environ[k]
                else:
                    os.environ[k] = v
        env.nodeset = solsic_bench.nodeset_lines(self.PRINTED)
        self.assertIn(".nodeset v(out_p)", env.deck("t", {}, "op"))
        other = os.path.join(d, "other.inc")
        open(other, "w").write("R1 a 0 1\n")
        deck = env.deck("t", {}, "op", harness=other)
        self.assertNotIn(".nodeset", deck)
        self.assertIn("R1 a 0 1", deck)


class Ratings(unittest.TestCase):
    def test_worst_both_orders(self):
        w = {"a": np.array([0.0, 1.0]), "b": np.array([0.0, -0.3]), "c": np.array([0.2, 0.2]), "0": np.zeros(2)}
        d1 = ("x.m1", "lv", "m", ["a", "b", "c", "0"], {})   # largest a - b: 1.3 V
        d2 = ("x.m2", "lv", "m", ["c", "c", "0", "0"], {})   # 0.2 V
        d3 = ("x.m3", "hv", "m", ["a", "0", "0", "0"], {})   # 1.0 V
        for devs in ([d1, d2, d3], [d3, d2, d1]):
            peak = ratings.worst_devices(devs, lambda n: w[n])
            self.assertEqual(peak["lv"][1], "x.m1")
            self.assertAlmostEqual(peak["lv"][0], 1.3)
            self.assertAlmostEqual(peak["hv"][0], 1.0)

    def test_follower_floor_both_orders(self):
        sel = np.array([False, True, True, True])
        a = np.array([2.0, 1.5, 0.9, 2.4])      # least 0.9 of 2.0: 0.45
        b = np.array([1.0, 0.3, 0.8, 1.1])      # least 0.3 of 1.0: 0.30
        for col in ({"p": a, "n": b}, {"p": b, "n": a}):
            self.assertAlmostEqual(ratings.follower_floor(col, sel, ["p", "n"]), 0.30)

    def test_follower_missing_fails(self):
        with self.assertRaises(SystemExit):
            ratings.follower_floor({"p": np.ones(3)}, np.ones(3, bool), ["p", "n"])

    def test_three_terminals_fail(self):
        w = {"a": np.zeros(2)}
        with self.assertRaises(SystemExit):
            ratings.worst_devices([("x.m1", "lv", "m", ["a", "a", "a"], {})], lambda n: w[n])


class PowerUp(unittest.TestCase):
    def test_worst_of_orders_both_orders(self):
        a = {"lv": (1.25, "x.m1"), "hv": (3.61, "x.m7")}
        b = {"lv": (1.41, "x.m2"), "hv": (3.30, "x.m8")}
        for peaks in ({"vddh_first": a, "vdd_first": b}, {"vdd_first": b, "vddh_first": a}):
            w = powerup.worst_of_orders(peaks)
            self.assertEqual(w["lv"], (1.41, "x.m2", "vdd_first"))
            self.assertEqual(w["hv"], (3.61, "x.m7", "vddh_first"))

    def test_worst_of_orders_missing_fails(self):
        with self.assertRaises(SystemExit):
            powerup.worst_of_orders({"vddh_first": {"lv": (1.2, "x.m1")}})
        with self.assertRaises(SystemExit):
            powerup.worst_of_orders({"vddh_first": {"lv": (1.2, "x.m1"), "hv": (0.0, "")}})
        with self.assertRaises(SystemExit):
            powerup.worst_of_orders({})

    def test_peak_detail(self):
        w = {"d": np.array([0.0, 1.0, 1.9]), "g": np.array([0.0, -1.0, 0.5]), "s": np.zeros(3),
             "0": np.zeros(3)}
        t = np.array([0.0, 1e-6, 2e-6])
        # d-g reaches 2.0 V at 1 us, d-s 1.9 V at 2 us; the larger pair first, then last
        self.assertEqual(powerup.peak_detail(["d", "g", "s", "0"], lambda n: w[n], t), (2.0, "d-g", 1e-6))
        self.assertEqual(powerup.peak_detail(["s", "d", "0", "g"], lambda n: w[n], t), (2.0, "g-b", 1e-6))

    def test_peak_detail_three_terminals_fail(self):
        with self.assertRaises(SystemExit):
            powerup.peak_detail(["a", "a", "a"], lambda n: np.zeros(2), np.zeros(2))

    def test_node_waves(self):
        col = powerup.node_waves({"time": np.zeros(2), "v(xcore.x_p)": np.ones(2), "vdd": np.ones(2)})
        self.assertEqual(sorted(col), ["time", "vdd", "xcore.x_p"])
        with self.assertRaises(SystemExit):
            powerup.node_waves({"v(vdd)": np.ones(2)})

    def test_supplies_from_harness(self):
        harness = open(solsic_bench.HARNESS).read()
        deck = powerup.supplies(harness, "vddh_first").split("\n")
        hv, lv = powerup.ramps("vddh_first")
        self.assertLess(hv[1], lv[0])
        self.assertIn("Vvddh vddh 0 pwl(0 0 %g 0 %g {vddh})" % hv, deck)
        self.assertIn("Vvdd vdd 0 pwl(0 0 %g 0 %g {vdd})" % lv, deck)
        self.assertIn("Esic sic_en 0 vdd 0 {sic}", deck)
        self.assertIn("Enext vnext 0 vdd 0 {vnext/vdd}", deck)
        hv, lv = powerup.ramps("vdd_first")
        self.assertLess(lv[1], hv[0])

    def test_supplies_missing_fails(self):
        harness = open(solsic_bench.HARNESS).read().replace("Vvddh vddh 0 {vddh}", "")
        with self.assertRaises(SystemExit):
            powerup.supplies(harness, "vdd_first")

    def test_corner_supplies(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "header.spice")
            with open(p, "w") as f:
                f.write("* ff_cold\n.temp -40\n.param vdd=1.32\n.param vddh=3.6\n")
            self.assertEqual(powerup.corner_supplies(p), {"vdd": 1.32, "vddh": 3.6})
            with open(p, "w") as f:
                f.write("* ff_cold\n.param vdd=1.32\n")
            with self.assertRaises(SystemExit):
                powerup.corner_supplies(p)


class Stability(unittest.TestCase):
    @staticmethod
    def loop(a0, poles):
        f = [10e6 * 10 ** (k / 50.0) for k in range(171)]
        t = []
        for x in f:
            z = complex(a0)
            for p in poles:
                z /= 1 + 1j * x / p
            t.append(z)
        return f, t

    def test_two_pole_margin(self):
        # |T| = 1 where the first pole is far below: margin 180 - 90 - atan(fc / p2)
        f, t = self.loop(100.0, [10e6 / 10, 2e9])
        pms, _ = stb_post.margins(f, t)
        self.assertEqual(len(pms), 1)
        fc = 1e6 * math.sqrt(100.0 ** 2 - 1)
        x = fc
        for _ in range(20):
            x = 1e6 * math.sqrt(100.0 ** 2 / (1 + (x / 2e9) ** 2) - 1)
        expect = 180 - math.degrees(math.atan(x / 1e6)) - math.degrees(math.atan(x / 2e9))
        self.assertAlmostEqual(pms[0], expect, delta=0.5)

    def test_least_both_orders(self):
        good = self.loop(100.0, [1e6, 20e9])
        bad = self.loop(30.0, [3e6, 0.1e9, 0.1e9])
        m_bad = stb_post.margins(*bad)[0][0]
        self.assertLess(m_bad, 45)
        self.assertGreater(stb_post.margins(*good)[0][0], 80)
        for cases in ({"a": good, "b": bad}, {"a": bad, "b": good}):
            least, n, per = stb_post.least_margin(cases)
            self.assertEqual(n, 2)
            self.assertAlmostEqual(least, m_bad)

    def test_no_crossing_is_180(self):
        f, t = self.loop(0.5, [1e9])
        least, n, per = stb_post.least_margin({"a": (f, t)})
        self.assertEqual((least, n), (180.0, 0))
        self.assertAlmostEqual(per["a"][1], -20 * math.log10(0.5), delta=0.01)

    def test_positive_feedback_fails(self):
        f, t = self.loop(-3.0, [1e9])
        with self.assertRaises(SystemExit):
            stb_post.margins(f, t)


if __name__ == "__main__":
    unittest.main()


class VmNoiseSplit(unittest.TestCase):
    CELLS = "\n".join([
        "* the cells", ".subckt lna a b", "X9 a b vss vss sg13_lv_nmos w=1u l=1u", ".ends",
        ".subckt vm gi_p gi_n gq_p gq_n out_p out_n vss",
        "X0 out_p gi_p net_1 vss sg13_lv_nmos w=3u l=0.13u",
        "X1 net_1 i_ts3 vss vss sg13_lv_nmos w=4u l=0.5u",
        "X2 net_1 net_2 vss rppd l=7.5u w=0.5u",
        "X3 net_4 net_5 vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "Rfloat0 net_6 0 1e15", "Cw0 gi_p gi_n 1e-13", ".ends"])

    def test_roles(self):
        got = vm_noise_split.roles(self.CELLS)
        self.assertEqual(got, {"x0": "pair", "x1": "tail", "x2": "resistor", "x3": "logic"})

    def test_no_array_fails(self):
        with self.assertRaises(ValueError):
            vm_noise_split.roles("* no array\n")
        with self.assertRaises(ValueError):
            vm_noise_split.roles(".subckt vm a b\nCw0 a b 1e-15\n.ends\n")

    def test_role_of(self):
        table = vm_noise_split.roles(self.CELLS)
        self.assertEqual(vm_noise_split.role_of("onoise_n.xcore.xvm.x1.nsg13_lv_nmos", table), "tail")
        self.assertEqual(vm_noise_split.role_of("onoise_n.xcore.xvm.x2.nr1", table), "resistor")
        self.assertEqual(vm_noise_split.role_of("onoise_r.xcore.xvm.rfloat0", table), "other")
        self.assertIsNone(vm_noise_split.role_of("onoise_n.xcore.xlna.xmnp.nsg13_lv_nmos", table))
        with self.assertRaises(ValueError):
            vm_noise_split.role_of("onoise_n.xcore.xvm.x7.nsg13_lv_nmos", table)

    def test_known_split(self):
        # gain doubled from the disabled state: the LNA's own noise 2 x 10; the pair adds 4 - 2 x 1,
        # the tail 2: 0.1 each
        table = vm_noise_split.roles(self.CELLS)
        dis = (10.0, 1.0, {"onoise_rsp": 1.0, "onoise_n.xcore.xvm.x0.nsg13_lv_nmos": 1.0})
        en = (20.0, 2.0, {"onoise_rsp": 2.0, "onoise_n.xcore.xvm.x0.nsg13_lv_nmos": 4.0,
                          "onoise_n.xcore.xvm.x1.nsg13_lv_nmos": 2.0})
        got = vm_noise_split.split(dis, en, table)
        self.assertAlmostEqual(got["pair"], 0.1, delta=1e-12)
        self.assertAlmostEqual(got["tail"], 0.1, delta=1e-12)
        self.assertAlmostEqual(got["resistor"], 0.0, delta=1e-12)

