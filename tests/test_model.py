"""Tests of the canceller model, its characterisation fit and the model agreement measurement."""
import cmath
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
import model_agree  # noqa: E402
import model_sweep  # noqa: E402
import pick  # noqa: E402
import sweeps  # noqa: E402
from icarus import compile_model, gains, outputs, picks, noise_figures, ModelError  # noqa: E402

CASES = os.path.join(HERE, "cases")
KNOWN = os.path.join(CASES, "model_known.params")


def rot(mag, deg):
    return mag * cmath.exp(1j * math.radians(deg))


def read(path):
    with open(path) as fh:
        return fh.read()


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


class Model(unittest.TestCase):
    """The model in Icarus on a table whose answers are worked by hand."""

    @classmethod
    def setUpClass(cls):
        cls.dir = tempfile.mkdtemp()
        cls.vvp = compile_model(cls.dir)

    def test_known_gains(self):
        # 900 MHz: unit 1 mS on I+, -1 mS on I-, j1 mS on Q+, -j1 mS on Q-, feed 0.01 mS, no bend or
        # cross, 1/R = 1 + step / 2; 920 MHz: every unit twice as large
        g = gains(self.vvp, KNOWN, [("a", 900e6, 0, 10, 0), ("b", 910e6, 0, 10, -20),
                                    ("c", 920e6, 1, -63, 5), ("d", 900e6, 3, 0, 0)], self.dir)
        self.assertAlmostEqual(g["a"], complex(10e-3 + 1e-5, 0), delta=1e-12)
        self.assertAlmostEqual(g["b"], complex(15e-3 + 1e-5, -30e-3), delta=1e-12)
        self.assertAlmostEqual(g["c"], complex((-126e-3 + 1e-5) / 1.5, 10e-3 / 1.5), delta=1e-12)
        # step 3: 1/R = 2.5, the feed alone
        self.assertAlmostEqual(g["d"], complex(1e-5 / 2.5, 0), delta=1e-14)

    def test_bend_and_cross(self):
        # bend 0.063 on I+ at 900 MHz: half a percent more per LSB at 5 LSB, none on I-; cross 0.126
        # with like signs, -0.063 with unlike ones
        path = os.path.join(self.dir, "bend.params")
        text = read(KNOWN)
        for key in ("bend_i_pos", "cross_like", "cross_unlike"):
            self.assertIn(key + " 9.000000e+08 0 0", text)
        text = text.replace("bend_i_pos 9.000000e+08 0 0", "bend_i_pos 9.000000e+08 0.063 0")
        text = text.replace("cross_like 9.000000e+08 0 0", "cross_like 9.000000e+08 0.126 0")
        text = text.replace("cross_unlike 9.000000e+08 0 0", "cross_unlike 9.000000e+08 -0.063 0")
        write(path, text)
        g = gains(self.vvp, path, [("a", 900e6, 0, 5, 0), ("b", 900e6, 0, 5, 63), ("c", 900e6, 0, -5, 0),
                                   ("d", 900e6, 0, 5, -63)], self.dir)
        self.assertAlmostEqual(g["a"], complex(5e-3 * 1.005 + 1e-5, 0), delta=1e-12)
        self.assertAlmostEqual(g["b"], complex(5e-3 * 1.005 * 1.126 + 1e-5, 63e-3 * 1.01), delta=1e-12)
        self.assertAlmostEqual(g["c"], complex(-5e-3 + 1e-5, 0), delta=1e-12)
        self.assertAlmostEqual(g["d"], complex(5e-3 * 1.005 * 0.937 + 1e-5, -63e-3 * 0.995), delta=1e-12)

    def test_output_with_the_lna(self):
        # LNA 0.01 per RX EMF at code 0, growing 1% per 6.3 LSB on I (lna_i 0.1), 0.02 disabled
        path = os.path.join(self.dir, "lna.params")
        text = read(KNOWN)
        self.assertIn("lna_i 9.000000e+08 0 0", text)
        write(path, text.replace("lna_i 9.000000e+08 0 0", "lna_i 9.000000e+08 0.1 0"))
        e, t = complex(2, 1), complex(0, 1)
        o = outputs(self.vvp, path, [("a", 900e6, 1, 0, 0, 0, e, t), ("b", 900e6, 1, 0, 63, 0, e, t),
                                     ("c", 900e6, 0, 0, 63, 0, e, t)], self.dir)
        self.assertAlmostEqual(o["a"], 0.01 * e + 1e-5 * t, delta=1e-12)
        self.assertAlmostEqual(o["b"], 0.011 * e + (63e-3 + 1e-5) * t, delta=1e-12)
        self.assertAlmostEqual(o["c"], 0.02 * e, delta=1e-12)

    def test_pick(self):
        # leak -(0.04 + 0.02j) against a unit tap: step 1 (step 2 would ask for 80 LSB), code 60, 30;
        # a leak four times smaller: step 10, code 60, 30; the opposite leak: code -60, -30; a leak of
        # 80 LSB at step 0: clipped at 63
        p = picks(self.vvp, KNOWN, [("a", 900e6, complex(-4, -2), 1), ("b", 900e6, complex(-1, -0.5), 1),
                                    ("c", 900e6, complex(4, 2), 1), ("d", 900e6, complex(-8, 0), 1)], self.dir)
        self.assertEqual(p["a"][:4], (1, 60, 30, 1))
        self.assertAlmostEqual(p["a"][4], abs(complex(-0.04 + 1e-5 / 1.5, -0.02)), delta=1e-12)
        self.assertAlmostEqual(p["a"][5], 1e-5 / 1.5, delta=1e-12)
        self.assertEqual(p["b"][:4], (10, 60, 30, 1))
        self.assertAlmostEqual(p["b"][5], 1e-5 / 6, delta=1e-12)
        self.assertEqual(p["c"][:4], (1, -60, -30, 1))
        self.assertEqual(p["d"][:4], (0, 63, 0, 0))

    def test_large_signal_output(self):
        # LNA current +10% per V^2 of EMF: 1.5 times at |e|^2 = 5; path -1% per V^2 of tap at step 0:
        # 0.99 at step 0 and 1 - 0.01 / 2.25 at step 1 (1/R = 1.5) for a unit tap
        path = os.path.join(self.dir, "ls.params")
        text = read(KNOWN)
        self.assertIn("lna_comp 9.000000e+08 0 0", text)
        self.assertIn("path_comp 9.000000e+08 0 0", text)
        text = text.replace("lna_comp 9.000000e+08 0 0", "lna_comp 9.000000e+08 0.1 0")
        write(path, text.replace("path_comp 9.000000e+08 0 0", "path_comp 9.000000e+08 -0.01 0"))
        e, t = complex(2, 1), complex(0, 1)
        o = outputs(self.vvp, path, [("a", 900e6, 1, 0, 10, 0, e, t), ("b", 900e6, 1, 1, 10, 0, e, t),
                                     ("c", 900e6, 0, 0, 10, 0, e, t)], self.dir)
        self.assertAlmostEqual(o["a"], 0.015 * e + (10e-3 + 1e-5) * 0.99 * t, delta=1e-12)
        self.assertAlmostEqual(o["b"], 0.015 * e + (10e-3 + 1e-5) / 1.5 * (1 - 0.01 / 2.25) * t, delta=1e-12)
        self.assertAlmostEqual(o["c"], 0.03 * e, delta=1e-12)
        # the small-signal path gain takes no large-signal term
        g = gains(self.vvp, path, [("a", 900e6, 0, 10, 0)], self.dir)
        self.assertAlmostEqual(g["a"], complex(10e-3 + 1e-5, 0), delta=1e-12)

    def test_pick_with_path_compression(self):
        # the path 5.6% stronger at step 1 (+0.125 per V^2 over 1/R^2 = 2.25): the leak of test_pick
        # asks for 60 / 1.0556, 30 / 1.0556 there
        path = os.path.join(self.dir, "pick_ls.params")
        text = read(KNOWN)
        self.assertIn("path_comp 9.000000e+08 0 0", text)
        write(path, text.replace("path_comp 9.000000e+08 0 0", "path_comp 9.000000e+08 0.125 0"))
        p = picks(self.vvp, path, [("a", 900e6, complex(-4, -2), 1)], self.dir)
        self.assertEqual(p["a"][:4], (1, 57, 28, 1))

    def test_noise_figure(self):
        # noise factor 2 at 900 MHz and 4 at 920 MHz: 3 halfway
        n = noise_figures(self.vvp, KNOWN, [("a", 900e6), ("b", 910e6), ("c", 920e6)], self.dir)
        self.assertAlmostEqual(n["a"], 10 * math.log10(2), delta=1e-9)
        self.assertAlmostEqual(n["b"], 10 * math.log10(3), delta=1e-9)
        self.assertAlmostEqual(n["c"], 10 * math.log10(4), delta=1e-9)

    def test_noise_factor_below_one_fails(self):
        path = os.path.join(self.dir, "nf.params")
        text = read(KNOWN)
        self.assertIn("lna_nf 9.200000e+08 4 0", text)
        write(path, text.replace("lna_nf 9.200000e+08 4 0", "lna_nf 9.200000e+08 0.5 0"))
        with self.assertRaises(ModelError):
            noise_figures(self.vvp, path, [("a", 900e6)], self.dir)

    def test_pick_without_tap_fails(self):
        with self.assertRaises(ModelError):
            picks(self.vvp, KNOWN, [("a", 900e6, complex(-4, -2), 0j)], self.dir)

    def test_outside_band_fails(self):
        with self.assertRaises(ModelError):
            gains(self.vvp, KNOWN, [("a", 950e6, 0, 1, 1)], self.dir)

    def test_garbled_line_fails(self):
        path = os.path.join(self.dir, "garbled.params")
        text = read(KNOWN)
        self.assertIn("cross_like 9.200000e+08 0 0", text)
        write(path, text.replace("cross_like 9.200000e+08 0 0", "cross_like 9.2e8 0"))
        with self.assertRaises(ModelError):
            gains(self.vvp, path, [("a", 900e6, 0, 1, 1)], self.dir)

    def test_missing_parameter_fails(self):
        path = os.path.join(self.dir, "missing.params")
        lines = read(KNOWN).splitlines()
        self.assertEqual(sum(l.startswith("step3 9.2") for l in lines), 1)
        write(path, "\n".join(l for l in lines if not l.startswith("step3 9.2")) + "\n")
        with self.assertRaises(ModelError):
            gains(self.vvp, path, [("a", 900e6, 0, 1, 1)], self.dir)

    def test_missing_file_fails(self):
        with self.assertRaises(ModelError):
            gains(self.vvp, os.path.join(self.dir, "none.params"), [("a", 900e6, 0, 1, 1)], self.dir)


class Fit(unittest.TestCase):
    """The fit inverts the model: the model's own gains at the fit cases give back its parameters."""

    def test_round_trip(self):
        d = tempfile.mkdtemp()
        vvp = compile_model(d)
        truth = {"feed": rot(2e-5, 30), "unit_i_pos": rot(1e-3, -20), "unit_i_neg": rot(1.02e-3, 161),
                 "unit_q_pos": rot(0.9e-3, 71), "unit_q_neg": rot(0.88e-3, -108), "bend_i_pos": rot(0.02, 40),
                 "bend_i_neg": rot(0.025, 35), "bend_q_pos": rot(0.015, -30), "bend_q_neg": rot(0.012, -25),
                 "cross_like": rot(0.01, 120), "cross_unlike": rot(0.013, 100), "step0": rot(0.2, -3),
                 "step1": rot(0.4, -3), "step2": rot(0.8, -3), "step3": rot(1.6, -3), "step4": rot(3.2, -3)}
        truth.update({"lna": rot(0.02, 150), "lna_i": rot(0.03, -10), "lna_q": rot(0.02, 5),
                      "lna_off": rot(0.03, 140), "lna_comp": rot(0.3, -10), "path_comp": rot(0.001, 175),
                      "lna_nf": complex(1.9, 0)})
        freqs = [900e6, 910e6]
        path = os.path.join(d, "truth.params")
        characterise.write(path, freqs, {k: [v, v * 1.1] for k, v in truth.items()}, "test")
        names = list(characterise.CODES)
        cases = [(n + "_%d" % k, f, 0) + characterise.CODES[n] for n in names for k, f in enumerate(freqs)]
        g_model = gains(vvp, path, cases, d)
        g = {n: [g_model[n + "_%d" % k] for k in range(2)] for n in names}
        # the divider's node: x(step) / x(0) = R(step)
        x = {0: [1, 1]}
        for k, s in enumerate(characterise.STEPS):
            x[s] = [1 / (1 + truth["step%d" % k]), 1 / (1 + truth["step%d" % k] * 1.1)]
        h = {"zero": [truth["lna"], truth["lna"] * 1.1],
             "i_pos": [truth["lna"] * (1 + truth["lna_i"]), truth["lna"] * 1.1 * (1 + truth["lna_i"] * 1.1)],
             "q_pos": [truth["lna"] * (1 + truth["lna_q"]), truth["lna"] * 1.1 * (1 + truth["lna_q"] * 1.1)]}
        off = [truth["lna_off"], truth["lna_off"] * 1.1]
        p = characterise.fit(g, x, h, off)
        for key in ("lna_comp", "path_comp", "lna_nf"):
            p[key] = [truth[key], truth[key] * 1.1]
        for key, v in truth.items():
            self.assertAlmostEqual(p[key][0], v, delta=1e-9 * max(1, abs(v)), msg=key)
            self.assertAlmostEqual(p[key][1], v * 1.1, delta=1e-9 * max(1, abs(v)), msg=key)

    def test_compression(self):
        # 1% less at 2 V: -0.0025 per V^2; 1% more: +0.0025
        self.assertAlmostEqual(characterise.compression(0.99 * (1 + 1j), 1 + 1j, 2.0), -0.0025, delta=1e-12)
        self.assertAlmostEqual(characterise.compression(1.01j, 1j, 2.0), 0.0025, delta=1e-12)
        with self.assertRaises(SystemExit):
            characterise.compression(1, 0j, 2.0)
        with self.assertRaises(SystemExit):
            characterise.compression(1, 1, 0.0)

    def test_noise_factor(self):
        plot = {"onoise_spectrum": [2.0, 1.0], "onoise_rsp": [1.0, 1.0], "onoise_rsn": [1.0, 0.5]}
        self.assertAlmostEqual(characterise.noise_factor(plot, 0), 2.0, delta=1e-12)
        with self.assertRaises(SystemExit):
            characterise.noise_factor(plot, 1)
        del plot["onoise_rsn"]
        with self.assertRaises(SystemExit):
            characterise.noise_factor(plot, 0)

    def test_along(self):
        got = characterise.along([860e6, 887.5e6, 915e6, 960e6], (860e6, 915e6, 960e6), [1.0, 2.0, 5.0])
        for a, b in zip(got, [1.0, 1.5, 2.0, 5.0]):
            self.assertAlmostEqual(a, b, delta=1e-12)
        with self.assertRaises(SystemExit):
            characterise.along([970e6], (860e6, 915e6, 960e6), [1.0, 2.0, 5.0])

    def test_gate_wiring(self):
        path = os.path.join(tempfile.mkdtemp(), "vm.spice")
        write(path, ".subckt vm gi_p gi_n gq_p gq_n out_p out_n vss\nCw0 gi_n gi_p 1e-13\n"
                    "Cw1 gi_p net_1 2e-15\nCw2 net_1 gi_p 1e-15\nCw3 out_p net_2 5e-15\n.ends\n")
        got = characterise.gate_wiring(path)
        self.assertEqual(got, "Cwire0 gi_n gi_p 1e-13\nCwire1 gi_p 0 3e-15\n")
        write(path, "* no array here\n")
        with self.assertRaises(SystemExit):
            characterise.gate_wiring(path)

    def test_axis_without_gain_fails(self):
        z = [0j]
        g = {n: [1e-3 + 0j] for n in characterise.CODES}
        g["zero"] = z
        g["i_pos_half"] = [0j]
        g["i_pos"] = [0j]
        x = {s: [1] for s in (0,) + characterise.STEPS}
        h = {n: [0.01] for n in ("zero", "i_pos", "q_pos")}
        with self.assertRaises(SystemExit):
            characterise.fit(g, x, h, [0.02])


class Agreement(unittest.TestCase):
    def test_known_difference(self):
        db, deg = model_agree.difference(rot(1.1e-3, 12), rot(1e-3, 10))
        self.assertAlmostEqual(db, 20 * math.log10(1.1), delta=1e-9)
        self.assertAlmostEqual(deg, 2.0, delta=1e-9)
        db, deg = model_agree.difference(rot(1e-3, 10), rot(1.1e-3, 12))
        self.assertAlmostEqual(db, -20 * math.log10(1.1), delta=1e-9)
        self.assertAlmostEqual(deg, -2.0, delta=1e-9)

    def test_zero_gain_fails(self):
        with self.assertRaises(SystemExit):
            model_agree.difference(0j, 1e-3)

    def test_worst_both_orders(self):
        self.assertEqual(model_agree.worst({"a": 0.1, "b": -0.3}), (-0.3, "b"))
        self.assertEqual(model_agree.worst({"a": -0.3, "b": 0.1}), (-0.3, "a"))

    def test_worst_missing_fails(self):
        with self.assertRaises(SystemExit):
            model_agree.worst({"a": 0.1, "b": float("nan")})
        with self.assertRaises(SystemExit):
            model_agree.worst({})


if __name__ == "__main__":
    unittest.main()


class Sweep(unittest.TestCase):
    def test_cases(self):
        c = model_sweep.cases()
        self.assertEqual(len(c), 96)
        self.assertEqual(len({n for n, _, _, _ in c}), 96)
        # -20 dBm available from 100 ohm: 63.2 mV rms of EMF across the port, 89.4 mV peak; tap 3 V
        n, f, e, t = next(x for x in c if x[0] == "f915_p20_a90")
        self.assertAlmostEqual(abs(e), 0.0894427, delta=1e-6)
        self.assertAlmostEqual(math.degrees(cmath.phase(e)), 90, delta=1e-9)
        self.assertEqual(t, 3 + 0j)

    def test_bench_case(self):
        # the cancel benches' case: -35 dBm is 15 dB under the sweep's -20 dBm amplitude
        n, f, e, t = pick.case("c860", 860e6, 290, -35)
        self.assertAlmostEqual(abs(e), 0.0894427 * 10 ** (-15 / 20), delta=1e-7)
        self.assertAlmostEqual(math.degrees(cmath.phase(e)), -70, delta=1e-9)
        self.assertEqual((n, f, t), ("c860", 860e6, 3 + 0j))

    def test_known_cancellation(self):
        self.assertAlmostEqual(model_sweep.cancellation(0.2, 0.002), 40.0, delta=1e-9)

    def test_zero_output_fails(self):
        with self.assertRaises(SystemExit):
            model_sweep.cancellation(0.2, 0.0)

    def test_least_both_orders(self):
        self.assertEqual(model_sweep.least({"a": 31.0, "b": 28.5}), (28.5, "b"))
        self.assertEqual(model_sweep.least({"a": 28.5, "b": 31.0}), (28.5, "a"))

    def test_least_missing_fails(self):
        with self.assertRaises(SystemExit):
            model_sweep.least({"a": 31.0, "b": None})


class Sweeps(unittest.TestCase):
    """The code sweep's measures on half axes worked by hand."""

    def axis(self, lsb=1e-3, deg=30.0):
        return [rot(m * lsb, deg) for m in range(64)]

    def test_linear_axis(self):
        full, lsb, dnl, forward = sweeps.linearity(self.axis())
        self.assertAlmostEqual(full, 63e-3, delta=1e-12)
        self.assertAlmostEqual(lsb, 1e-3, delta=1e-12)
        self.assertAlmostEqual(dnl, 0.0, delta=1e-9)
        self.assertTrue(forward)

    def test_wide_and_backward_codes(self):
        # code 32 half an LSB wider: 1.5 LSB against a mean of 63.5 / 63 LSB
        a = self.axis()
        a = a[:32] + [x + rot(0.5e-3, 30) for x in a[32:]]
        self.assertAlmostEqual(sweeps.linearity(a)[2], 1.5 * 63 / 63.5 - 1, delta=1e-9)
        self.assertTrue(sweeps.linearity(a)[3])
        # code 10 steps back by half an LSB
        b = self.axis()
        b[10] = rot(8.5e-3, 30)
        self.assertFalse(sweeps.linearity(b)[3])

    def test_garbled_axis_fails(self):
        with self.assertRaises(ValueError):
            sweeps.linearity(self.axis()[:40])
        with self.assertRaises(ValueError):
            sweeps.linearity([0j] * 64)

    def test_quadrature(self):
        self.assertAlmostEqual(sweeps.quadrature(rot(1, 10), rot(2, 100)), 0.0, delta=1e-9)
        self.assertAlmostEqual(sweeps.quadrature(rot(1, 10), rot(1, 90)), -10.0, delta=1e-9)
        self.assertAlmostEqual(sweeps.quadrature(rot(1, 0), rot(1, -90)), 180.0 - 360.0, delta=1e-9)

    def test_least_both_orders(self):
        self.assertEqual(sweeps.least({"a": 30.0, "b": 27.5}), (27.5, "b"))
        self.assertEqual(sweeps.least({"a": 27.5, "b": 30.0}), (27.5, "a"))

    def test_least_missing_fails(self):
        with self.assertRaises(ValueError):
            sweeps.least({})
        with self.assertRaises(ValueError):
            sweeps.least({"a": float("nan")})

