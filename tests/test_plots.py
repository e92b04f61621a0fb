import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plots  # noqa: E402


def write_run(folder, gain=100.0, drop_noise=None, garble_ac=None):
    """A run folder with a one-pole -100/(1 + jf/1kHz) transfer, 10 nV/rtHz, a 1 ms wake."""
    for corner in plots.CORNERS:
        for bench in ("ac", "noise", "tran"):
            os.makedirs(os.path.join(folder, "spec", bench, corner), exist_ok=True)
        f = np.logspace(0, 5, 51)
        h = -gain / (1 + 1j * f / 1e3)
        path = os.path.join(folder, "spec", "ac", corner, "ac_h.txt")
        if corner == garble_ac:
            open(path, "w").write("1.0 0.5 x\n2.0 0.5 0.1\n")
        else:
            np.savetxt(path, np.column_stack([f, h.real, h.imag]))
        if corner != drop_noise:
            np.savetxt(os.path.join(folder, "spec", "noise", corner, "noise_density.txt"),
                       np.column_stack([f, np.full_like(f, 10e-9)]))
        t = np.linspace(0, 3e-3, 301)
        ready = np.where(t > 1e-3, 1.0, 0.0)
        outp, outn = np.full_like(t, 0.41), np.full_like(t, 0.40)
        np.savetxt(os.path.join(folder, "spec", "tran", corner, "tran_wave.txt"),
                   np.column_stack([t, t, t, ready, t, outp, t, outn]))


class Curves(unittest.TestCase):
    def test_known_transfer(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d)
            f, g, p = plots.gain_phase(d)["tt"]
            self.assertAlmostEqual(g[0], 40.0, delta=0.01)
            k = np.argmin(abs(f - 1e3))
            self.assertAlmostEqual(g[k], 40.0 - 3.01, delta=0.02)
            # inverting: -180 deg at low frequency, 45 deg more lag at the pole
            self.assertAlmostEqual(abs(p[0]), 180.0, delta=0.1)
            self.assertAlmostEqual(abs(p[k] - p[0]), 45.0, delta=0.5)

    def test_wake_units(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d)
            t, ready, cm, dm = plots.wake(d)["ss_cold"]
            self.assertAlmostEqual(t[-1], 2.0, delta=0.011)
            self.assertAlmostEqual(cm[0], 405.0, delta=1e-6)
            self.assertAlmostEqual(dm[0], 10.0, delta=1e-6)   # outp - outn, not the reverse

    def test_noise_units(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d)
            self.assertAlmostEqual(plots.noise_density(d)["ff_hot"][1][0], 10.0, delta=1e-9)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d, drop_noise="ff_hot")
            with self.assertRaises(SystemExit):
                plots.noise_density(d)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d, garble_ac="ss_cold")
            with self.assertRaises(SystemExit):
                plots.gain_phase(d)

    def test_writes_three_pictures(self):
        with tempfile.TemporaryDirectory() as d:
            write_run(d)
            out = os.path.join(d, "png")
            subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plots.py"), d, out],
                           check=True)
            for name in ("gain_phase.png", "noise_density.png", "wake.png"):
                self.assertGreater(os.path.getsize(os.path.join(out, name)), 1000)


if __name__ == "__main__":
    unittest.main()
