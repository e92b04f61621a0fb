import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as mb  # noqa: E402
from measure import MeasureError, read_real, read_scalars  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as f:
        return f.read()


class NoiseFit(unittest.TestCase):
    def test_known_density(self):
        f = np.logspace(0, 4, 81)
        density = 100e-9 * np.sqrt(1 + 50.0 / f)
        white, corner = mb.fit_noise(f, density)
        self.assertAlmostEqual(white / 100e-9, 1.0, delta=1e-6)
        self.assertAlmostEqual(corner / 50.0, 1.0, delta=1e-6)

    def test_white_only_has_no_corner(self):
        f = np.logspace(0, 3, 61)
        white, corner = mb.fit_noise(f, np.full_like(f, 20e-9))
        self.assertAlmostEqual(white / 20e-9, 1.0, delta=1e-9)
        self.assertLess(abs(corner), 1e-6)

    def test_core_case(self):
        # the core's .noise at tt (extracted core)
        f, (density,) = read_real(case("core_noise.txt"), 1)
        white, corner = mb.fit_noise(f, density)
        self.assertAlmostEqual(white * 1e9, 170.68, delta=0.05)
        self.assertAlmostEqual(corner, 120.99, delta=0.05)

    def test_band_noise(self):
        # 100 nV/rtHz white over 1 Hz to 1 kHz, with a 50 Hz corner
        expected = 100e-9 * math.sqrt(999 + 50 * math.log(1000))
        self.assertAlmostEqual(mb.band_noise(100e-9, 50.0) / expected, 1.0, delta=1e-12)

    def test_too_few_points_fail(self):
        f = np.array([1.0, 10.0, 100.0])
        with self.assertRaises(MeasureError):
            mb.fit_noise(f, np.full(3, 1e-8))

    def test_non_positive_density_fails(self):
        f = np.logspace(0, 3, 31)
        d = np.full_like(f, 1e-8)
        d[5] = -1e-8
        with self.assertRaises(MeasureError):
            mb.fit_noise(f, d)

    def test_rising_density_fails(self):
        # a density that rises with f is no white floor plus 1/f
        f = np.logspace(0, 3, 31)
        with self.assertRaises(MeasureError):
            mb.fit_noise(f, 1e-9 * np.sqrt(f))


class InputNetwork(unittest.TestCase):
    def test_case(self):
        s = read_scalars(case("model_input.txt"))
        net = mb.input_network(s)
        self.assertAlmostEqual(net["cin"] * 1e12, 25.7555, delta=1e-3)
        self.assertAlmostEqual(net["cf"] * 1e15, 257.147, delta=1e-2)
        self.assertAlmostEqual(net["cp"] * 1e15, 2.153, delta=1e-2)
        self.assertAlmostEqual(net["r0"] * 1e-12, 5.9059, delta=1e-3)
        r1 = mb.r1_from_admittance(complex(s["r1re"], s["r1im"]))
        self.assertAlmostEqual(r1 * 1e-3, 160.06, delta=0.05)

    def test_known_series_rc(self):
        w = 2 * math.pi * 1e4
        y = 1 / (150e3 + 1 / (1j * w * 25e-12))
        self.assertAlmostEqual(mb.r1_from_admittance(y) / 150e3, 1.0, delta=1e-9)

    def test_inductive_path_fails(self):
        with self.assertRaises(MeasureError):
            mb.r1_from_admittance(complex(1e-6, -1e-6))

    def test_swapped_cin_cf_fails(self):
        s = {"cin": 0.25e-12, "cf": 25e-12, "ctot": 26e-12, "ytr": 2e-13}
        with self.assertRaises(MeasureError):
            mb.input_network(s)

    def test_negative_conductance_fails(self):
        s = {"cin": 25e-12, "cf": 0.25e-12, "ctot": 26e-12, "ytr": -2e-13}
        with self.assertRaises(MeasureError):
            mb.input_network(s)

    def test_garbled_case_fails(self):
        with self.assertRaises(MeasureError):
            read_scalars(case("model_input_garbled.txt"))

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            mb.scalars(case("model_input.txt"), ("cin", "cin_core"))


class Parameters(unittest.TestCase):
    NET = {"cin": 25e-12, "cf": 0.25e-12, "cp": 0.2e-12, "r0": 4e12}

    def test_known_parameters(self):
        p = mb.model_parameters(200.0, 300e3, self.NET, 0.55e-12, 100e-9, 50.0, 150e3)
        ctot = 26.0e-12
        beta = 0.25 / 26.0
        self.assertAlmostEqual(p["beta"] / beta, 1.0, delta=1e-12)
        self.assertAlmostEqual(p["GAIN_DB"], 40.0, delta=1e-6)   # A0 of 200 dB: Cin/Cf alone
        tau = 1 / (2 * math.pi * beta * 300e3) + 250e3 * 25e-12
        self.assertAlmostEqual(p["FH_HZ"] * 2 * math.pi * tau, 1.0, delta=1e-6)
        self.assertAlmostEqual(p["FL_HZ"] * 2 * math.pi * 4e12 * 0.25e-12, 1.0, delta=1e-12)
        self.assertAlmostEqual(p["NOISE_V_RTHZ"] / (100e-9 * ctot / 25e-12), 1.0, delta=1e-12)

    def test_finite_loop_gain_lowers_the_gain(self):
        p = mb.model_parameters(80.0, 300e3, self.NET, 0.0, 100e-9, 50.0, 150e3)
        loop = 0.25 / 25.45 * 1e4
        self.assertAlmostEqual(p["GAIN_DB"], 40.0 + 20 * math.log10(loop / (1 + loop)), delta=1e-9)
        self.assertLess(p["GAIN_DB"], 40.0)

    def test_non_physical_open_loop_fails(self):
        with self.assertRaises(MeasureError):
            mb.model_parameters(90.0, -1.0, self.NET, 0.5e-12, 1e-7, 50.0, 150e3)


class Sweep(unittest.TestCase):
    def test_case(self):
        # the model's own sweep at tt, FH_HZ = 2762.9
        gain, fh = mb.sweep_figures(*mb.parse_sweep(read_case("sweep.txt")))
        self.assertAlmostEqual(gain, 39.996, delta=0.001)
        self.assertAlmostEqual(fh, 2764.8, delta=0.5)

    def test_known_first_order(self):
        fh = 1234.0
        f = np.concatenate([[100.0], np.logspace(2.5, 4.5, 41)])
        g = 40 - 10 * np.log10(1 + (f / fh) ** 2)
        gain, found = mb.sweep_figures(f, g)
        self.assertAlmostEqual(found / fh, 1.0, delta=0.01)
        self.assertAlmostEqual(gain, 40 - 10 * math.log10(1 + (100 / fh) ** 2), delta=1e-9)

    def test_no_corner_in_sweep_fails(self):
        f = np.concatenate([[100.0], np.logspace(2.5, 3.0, 11)])
        with self.assertRaises(MeasureError):
            mb.sweep_figures(f, np.full_like(f, 40.0))

    def test_truncated_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_sweep(read_case("sweep_truncated.txt"))

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_sweep(read_case("sweep_garbled.txt"))

    def test_tone_before_reference_fails(self):
        with self.assertRaises(MeasureError):
            mb.parse_sweep("tone 3.0e2 39.9\nref 1.0e2 40.0\ntone 3.0e3 37.0\ndone\n")

    def test_error_both_signs(self):
        self.assertAlmostEqual(mb.error_pct(2900.0, 2800.0), 100 * 100 / 2800, delta=1e-9)
        self.assertAlmostEqual(mb.error_pct(2700.0, 2800.0), 100 * 100 / 2800, delta=1e-9)
        self.assertAlmostEqual(mb.error_pct(5600.0, 2800.0), 100.0, delta=1e-9)
        with self.assertRaises(MeasureError):
            mb.error_pct(2800.0, 0.0)


class Decks(unittest.TestCase):
    def test_deck_text(self):
        text = mb.deck_text(os.path.join(ROOT, "benches", "core_ol.sp"), "/h/header.spice", "/h/cells.spice")
        lines = text.split("\n")
        self.assertTrue(lines[0].startswith("* core_ol"))
        self.assertEqual(lines[1:3], ['.include "/h/header.spice"', '.include "/h/cells.spice"'])
        self.assertNotIn(".lib", text)
        self.assertNotIn("build/netlist", text)
        self.assertNotIn("$ROOT", text)

    def test_deck_without_title_fails(self):
        d = tempfile.mkdtemp()
        path = os.path.join(d, "x.sp")
        with open(path, "w") as f:
            f.write(".option gmin=1e-15\n.end\n")
        with self.assertRaises(mb.BenchError):
            mb.deck_text(path, "h", "n")

    def test_logs(self):
        mb.check_log(open(os.path.join(HERE, "cases", "run_solved.txt")).read(), "x")
        for name in (os.path.join(HERE, "cases", "run_fallback.txt"), case("run_error.txt")):
            with self.assertRaises(mb.BenchError):
                mb.check_log(open(name).read(), "x")

    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("fh_err_pct", r.stdout)


class ModelInIcarus(unittest.TestCase):
    def sweep(self, *flags):
        d = tempfile.mkdtemp()
        out = os.path.join(d, "tb.vvp")
        subprocess.run(["iverilog", "-g2012", *flags, "-o", out, "model/aegna_model.sv",
                        "tb/aegna_model_tb.sv"], cwd=ROOT, check=True)
        r = subprocess.run(["vvp", "-n", out], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(r.returncode, 0)
        return mb.sweep_figures(*mb.parse_sweep(r.stdout))

    def test_corner_follows_parameter(self):
        gain, fh = self.sweep("-Paegna_model_tb.FH_HZ=1500.0", "-Paegna_model_tb.GAIN_DB=34.0")
        self.assertAlmostEqual(fh / 1500.0, 1.0, delta=0.005)
        self.assertAlmostEqual(gain, 34.0 - 10 * math.log10(1 + (100 / 1500.0) ** 2), delta=0.01)

    def test_states(self):
        d = tempfile.mkdtemp()
        out = os.path.join(d, "states.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", out, "model/aegna_model.sv",
                        os.path.join(CASES, "states_tb.sv")], cwd=ROOT, check=True)
        r = subprocess.run(["vvp", "-n", out], cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(r.stdout[-1500:])
        self.assertIn("failures = 0", r.stdout)


if __name__ == "__main__":
    unittest.main()
