"""Short tests of the R9 pulse figures (scripts/r9_pulses.py): waveforms with known
answers, overlaps through pd and through rst_a, and inputs that must fail."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "r9")
SCRIPT = os.path.join(HERE, "..", "scripts", "r9_pulses.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import r9_pulses as r  # noqa: E402

VDD = 0.9
T = r.TCLK


def edge_time(k):
    return r.CLOCK_DELAY + k * T


def ramp(time, points):
    """Piecewise-linear wave through (t, v) points with 10 ns ramps between levels."""
    ts, vs = [0.0], [points[0][1]]
    for t, v in points[1:]:
        ts += [t, t + 10e-9]
        vs += [vs[-1], v]
    return np.interp(time, ts, vs)


def grid(events):
    near = [e + np.arange(-50e-9, 400e-9, 1e-9) for e in events]
    return np.unique(np.round(np.concatenate([np.arange(0, 1.95e-3, 1e-6)] + near), 12))


def ready_pulse(pd_delay=100e-9, ready_delay=20e-9, rst_only=False, back=True):
    """A 1 us en pulse in READY. pd and rst_a rise pd_delay after en falls (rst_a
    alone with rst_only), ready falls ready_delay after it and is high again 28 edges
    after en returns."""
    t_fall = edge_time(31.25)
    t_rise = t_fall + 1e-6
    t_pd = t_fall + pd_delay
    t_ready = t_fall + ready_delay
    t_clear = edge_time(34)
    t_rst = edge_time(50)
    t_back = edge_time(59) + 500e-9
    time = grid([0.1e-3, t_fall, t_rise, t_pd, t_ready, t_clear, t_rst, t_back])
    en = ramp(time, [(0, 0), (0.1e-3, VDD), (t_fall, 0), (t_rise, VDD)])
    on = [(0, VDD), (edge_time(4), 0)]
    pd = ramp(time, on + ([] if rst_only else [(t_pd, VDD), (t_clear, 0)]))
    rst_a = ramp(time, [(0, VDD), (edge_time(20), 0), (t_pd, VDD), (t_rst, 0)])
    ready = ramp(time, [(0, 0), (edge_time(30), VDD), (t_ready, 0)] + ([(t_back, VDD)] if back else []))
    return time, {"v(en)": en, "v(pd)": pd, "v(rst_a)": rst_a, "v(ready)": ready}


def write(path, time, waves):
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(r.SIGNALS) + "\n")
        for row in zip(time, *(waves[name] for name in r.SIGNALS)):
            handle.write(" ".join("%.15e" % x for x in row) + "\n")


def figures(time, waves):
    return dict(r.measure(time, waves))


class Known(unittest.TestCase):
    def test_ready_pulse(self):
        got = figures(*ready_pulse())
        self.assertAlmostEqual(got["pulse_ns"], 1000.0, delta=0.5)
        self.assertEqual(got["pulse_edge"], 29)
        self.assertAlmostEqual(got["overlap_ns"], 0.0, delta=1e-6)
        self.assertAlmostEqual(got["pd_high_us"], (edge_time(34) - edge_time(31.25) - 100e-9) * 1e6, delta=0.01)
        self.assertAlmostEqual(got["rst_a_high_us"], (edge_time(50) - edge_time(31.25) - 100e-9) * 1e6, delta=0.01)
        self.assertAlmostEqual(got["ready_low_us"], (edge_time(59) + 505e-9 - edge_time(31.25) - 25e-9) * 1e6, delta=0.01)
        self.assertEqual(got["ready_edges"], 59 - 31)
        self.assertGreater(got["ready_before_v"], 0.8)
        self.assertLess(got["pd_before_v"], 0.1)

    def test_overlap_through_pd(self):
        # ready falls 100 ns after pd rises: 100 ns over pd, not 50 or 200
        got = figures(*ready_pulse(pd_delay=100e-9, ready_delay=200e-9))
        self.assertAlmostEqual(got["overlap_ns"], 100.0, delta=1.0)
        self.assertAlmostEqual(got["overlap_peak_v"], VDD, delta=0.01)

    def test_overlap_through_rst_a(self):
        got = figures(*ready_pulse(pd_delay=100e-9, ready_delay=200e-9, rst_only=True))
        self.assertAlmostEqual(got["overlap_ns"], 100.0, delta=1.0)
        self.assertAlmostEqual(got["pd_high_us"], 0.0, delta=1e-6)

    def test_order_of_edges(self):
        # ready falls first, then pd rises: no overlap, and the soft peak stays under half
        got = figures(*ready_pulse(pd_delay=200e-9, ready_delay=100e-9))
        self.assertEqual(got["overlap_ns"], 0.0)
        self.assertLess(got["overlap_peak_v"], 0.5 * VDD)

    def test_ready_not_back(self):
        got = figures(*ready_pulse(back=False))
        self.assertIsInstance(got["ready_edges"], r.MeasureError)
        self.assertEqual(r.verdict({k: v for k, v in got.items() if not isinstance(v, r.MeasureError)}, []),
                         "FAIL: ready not back")


class MustFail(unittest.TestCase):
    def run_post(self, text=None, time_waves=None):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, r.WAVE)
            if time_waves is not None:
                write(path, *time_waves)
            elif text is not None:
                with open(path, "w") as handle:
                    handle.write(text)
            env = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT, "measure"], capture_output=True, text=True, env=env)

    def test_whole_run_passes(self):
        done = self.run_post(time_waves=ready_pulse())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("overlap_ns = 0", done.stdout)

    def test_missing_file(self):
        done = self.run_post()
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_garbled_file(self):
        with open(os.path.join(CASES, "wave_garbled.txt")) as handle:
            done = self.run_post(text=handle.read())
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_wrong_columns(self):
        time, waves = ready_pulse()
        text = " time v(en) v(pd) v(ready) v(rst_a)\n" + "".join(
            " ".join("%.6e" % x for x in row) + "\n" for row in zip(time[:10], *(waves[n][:10] for n in r.SIGNALS)))
        done = self.run_post(text=text)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_no_pulse(self):
        time, waves = ready_pulse()
        waves["v(en)"] = ramp(time, [(0, 0), (0.1e-3, VDD)])
        done = self.run_post(time_waves=(time, waves))
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_ready_not_back_prints_the_rest(self):
        done = self.run_post(time_waves=ready_pulse(back=False))
        self.assertEqual(done.returncode, 1)
        self.assertIn("overlap_ns", done.stdout)
        self.assertNotIn("ready_edges", done.stdout)


class Table(unittest.TestCase):
    def test_failed_run_is_listed(self):
        with tempfile.TemporaryDirectory() as out:
            good = os.path.join(out, "spec", "r9_pulses", "ss_cold_edge_31.0_width_1u")
            bad = os.path.join(out, "spec", "r9_pulses", "ss_cold_edge_31.0_width_10n")
            for folder in (good, bad):
                os.makedirs(folder)
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write("ngspice done\n")
            time, waves = ready_pulse()
            with open(os.path.join(good, "post.log"), "w") as handle:
                for name, value in r.measure(time, waves):
                    handle.write("%s = %.6g\n" % (name, value))
            with open(os.path.join(bad, "run.log"), "a") as handle:
                handle.write("Error: timestep too small\n")
            rows = r.collect(out)
            self.assertEqual([row[2] for row in rows], ["ss_cold_edge_31.0_width_1u", "ss_cold_edge_31.0_width_10n"])
            self.assertEqual(rows[0][0], "READY")
            self.assertAlmostEqual(rows[1][1], 10.0)
            text = r.table(rows)
            self.assertIn("| ok |", text)
            self.assertIn("FAIL: Error: timestep too small; no post.log; not measured", text)

    def test_no_runs(self):
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaises(r.MeasureError):
                r.collect(out)


if __name__ == "__main__":
    unittest.main()
