"""Short tests of the bench measurements (benches/measure.py): signals with a
known answer, worst-of picks in both orders, and inputs that must fail."""
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402


def bandpass(f, g=100.0, fl=0.5, fh=2500.0):
    s = 2j * np.pi * f
    return -g * (s / (2 * np.pi * fl)) / (1 + s / (2 * np.pi * fl)) / (1 + s / (2 * np.pi * fh))


class Band(unittest.TestCase):
    def test_known_band(self):
        f = np.logspace(-3, 6, 901)
        g, fh, fl = m.band_figures(f, bandpass(f))
        self.assertAlmostEqual(g, 40.0, delta=0.01)
        self.assertAlmostEqual(fh / 2500.0, 1.0, delta=0.01)   # a factor 2 would fail
        self.assertAlmostEqual(fl / 0.5, 1.0, delta=0.01)

    def test_edges_not_swapped(self):
        f = np.logspace(-3, 6, 901)
        g, fh, fl = m.band_figures(f, bandpass(f, fl=2.0, fh=9000.0))
        self.assertGreater(fh, 100.0)
        self.assertLess(fl, 100.0)
        self.assertAlmostEqual(fh / 9000.0, 1.0, delta=0.01)

    def test_edge_outside_sweep_is_none(self):
        f = np.logspace(0, 3, 301)
        g, fh, fl = m.band_figures(f, bandpass(f))
        self.assertIsNone(fh)
        self.assertIsNone(fl)


class Margin(unittest.TestCase):
    def test_two_pole_loop(self):
        # T = A0 / ((1 + s/p1)(1 + s/p2)); PM = 180 - atan(fc/f1) - atan(fc/f2)
        f = np.logspace(0, 8, 4001)
        a0, f1, f2 = 1e4, 10.0, 1e5
        t = a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
        pm, fc = m.phase_margin(f, t)
        mag = lambda x: a0 / abs((1 + 1j * x / f1) * (1 + 1j * x / f2))
        self.assertAlmostEqual(mag(fc), 1.0, delta=0.01)
        want = 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
        self.assertAlmostEqual(pm, want, delta=0.2)
        self.assertTrue(40 < pm < 60)

    def test_phase_turn_ignored(self):
        # the same loop with a full turn added at low frequency reads the same margin
        f = np.logspace(0, 8, 4001)
        t = 1e4 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e5))
        pm0, _ = m.phase_margin(f, t)
        pm1, _ = m.phase_margin(f, t * np.exp(2j * np.pi * (f < 50)))
        self.assertAlmostEqual(pm0, pm1, delta=1e-6)

    def test_unstable_loop_negative(self):
        # three coincident poles well below the crossing: lag beyond 180 deg
        f = np.logspace(0, 7, 3001)
        t = 1e3 / (1 + 1j * f / 100.0) ** 3
        pm, _ = m.phase_margin(f, t)
        self.assertLess(pm, 0)

    def test_no_crossing_fails(self):
        f = np.logspace(0, 3, 10)
        with self.assertRaises(m.MeasureError):
            m.phase_margin(f, 10 * np.ones(10, complex))


class Time(unittest.TestCase):
    def test_sine_amplitude_with_offset_and_drift(self):
        t = np.sort(np.random.default_rng(1).uniform(0, 12e-3, 4000))
        v = 0.25 * np.sin(2 * np.pi * 100 * t + 0.3) + 0.45 + 2.0 * t
        self.assertAlmostEqual(m.sine_amplitude(t, v, 100.0, 2e-3, 12e-3), 0.25, delta=1e-4)

    def test_crossing_edges(self):
        t = np.linspace(0, 1, 1001)
        v = np.where(t < 0.3, 0.0, 1.0) * np.where(t < 0.7, 1.0, 0.0)
        self.assertAlmostEqual(m.first_crossing(t, v, 0.5, True), 0.2995, delta=2e-3)
        self.assertAlmostEqual(m.first_crossing(t, v, 0.5, False), 0.6995, delta=2e-3)

    def test_worst_of_both_orders(self):
        t = np.linspace(0, 1, 11)
        a = np.zeros(11); a[5] = 3.0
        b = np.zeros(11); b[6] = -5.0
        self.assertEqual(m.worst_deviation(t, (a, b), (0, 0), 0, 1), 5.0)
        self.assertEqual(m.worst_deviation(t, (b, a), (0, 0), 0, 1), 5.0)

    def test_window_mean(self):
        t = np.linspace(0, 2, 2001)
        self.assertAlmostEqual(m.window_mean(t, 3 * t, 0.5, 1.5), 3.0, delta=1e-6)


class Files(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def path(self, name, text):
        p = os.path.join(self.d, name)
        open(p, "w").write(text)
        return p

    def test_missing_file_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_columns(os.path.join(self.d, "nothing.txt"))

    def test_garbled_fails(self):
        with self.assertRaises(m.MeasureError):
            m.read_columns(self.path("g.txt", "1 2 3\n4 five 6\n"))
        with self.assertRaises(m.MeasureError):
            m.read_columns(self.path("h.txt", "1 2 3\n4 5\n"))
        with self.assertRaises(m.MeasureError):
            m.read_scalars(self.path("s.txt", "vdd 1.0\nthis is not a pair\n"))

    def test_bench_exit_code(self):
        cwd = os.getcwd()
        os.chdir(self.d)
        try:
            self.assertEqual(m.main(["measure.py", "ac"]), 1)       # no data written
            self.assertEqual(m.main(["measure.py", "nobench"]), 2)
        finally:
            os.chdir(cwd)


CASES = os.path.join(os.path.dirname(__file__), "cases", "otaeq")


class Otaeq(unittest.TestCase):
    """tests/cases/otaeq: Gm1/gma1 = 7, Gmf/((1 + CL/Cc) Gm1) = 0.9, A0 = 80 dB, |A(3 kHz)| = 100,
    folding mirror gm R = 1e-6 * 0.05 / 25e-9 = 2, worst headroom 50 mV on ota.xmb4."""

    def run_in(self, files):
        d = tempfile.mkdtemp()
        for name, text in files.items():
            open(os.path.join(d, name), "w").write(text)
        cwd = os.getcwd()
        os.chdir(d)
        out = io.StringIO()
        try:
            with contextlib.redirect_stdout(out):
                m.bench_otaeq()
        finally:
            os.chdir(cwd)
        return dict((k.strip(), float(v)) for k, v in (ln.split("=") for ln in out.getvalue().splitlines()))

    def case(self):
        return {name: open(os.path.join(CASES, name)).read() for name in ("otaeq_scalars.txt", "otaeq_op.txt")}

    def test_known_answers(self):
        r = self.run_in(self.case())
        self.assertAlmostEqual(r["gm_ratio"], 7.0, places=3)
        self.assertAlmostEqual(r["zp_ratio"], 0.9, places=3)
        self.assertAlmostEqual(r["a0_db"], 80.0, places=2)
        self.assertAlmostEqual(r["gbw_ol_hz"], 3e5, delta=1)
        self.assertAlmostEqual(r["degen_gmr"], 2.0, places=3)
        self.assertAlmostEqual(r["fp3_hz"], 1e-6 / (3 * 4 * 1e-14) / (2 * math.pi), delta=10)
        self.assertAlmostEqual(r["headroom_mv"], 50.0, places=2)
        self.assertIn("headroom_worst_ota_xmb4_mv", r)

    def test_worst_headroom_in_both_orders(self):
        files = self.case()
        lines = files["otaeq_op.txt"].splitlines()
        files["otaeq_op.txt"] = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
        r = self.run_in(files)
        self.assertAlmostEqual(r["headroom_mv"], 50.0, places=2)
        self.assertIn("headroom_worst_ota_xmb4_mv", r)

    def test_missing_or_garbled_fails(self):
        files = self.case()
        files["otaeq_scalars.txt"] = files["otaeq_scalars.txt"].replace("vra4 0.05\n", "")
        with self.assertRaises(m.MeasureError):
            self.run_in(files)
        files = self.case()
        files["otaeq_op.txt"] = files["otaeq_op.txt"].replace("ota.xma4 2.5e-08 0.15 0.04", "ota.xma4 2.5e-08 0.15")
        with self.assertRaises(m.MeasureError):
            self.run_in(files)
        files = self.case()
        files["otaeq_scalars.txt"] = files["otaeq_scalars.txt"].replace("a3k 100", "a3k -100")
        with self.assertRaises(m.MeasureError):
            self.run_in(files)


if __name__ == "__main__":
    unittest.main()
