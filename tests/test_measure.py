import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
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
    def test_harmonics_with_offset_and_drift(self):
        t = np.sort(np.r_[0, np.random.default_rng(1).uniform(0, 17e-3, 6000), 17e-3])
        w = 2 * np.pi * 100
        v = 0.25 * np.sin(w * t + 0.3) + 0.0075 * np.sin(2 * w * t + 1.0) + 0.45 + 2.0 * t
        a = m.harmonic_amplitudes(t, v, 100.0, 7e-3, 17e-3)
        self.assertAlmostEqual(a[0], 0.25, delta=1e-4)
        self.assertAlmostEqual(a[1], 0.0075, delta=1e-5)
        self.assertLess(max(a[2:]), 1e-5)
        self.assertAlmostEqual(m.thd_percent(a), 3.0, delta=0.01)

    def test_thd_counts_each_harmonic_once(self):
        # 3 % of 3rd and 4 % of 5th: 5 %; a harmonic read at the wrong index or twice fails
        t = np.linspace(0, 17e-3, 8001)
        w = 2 * np.pi * 100
        v = np.sin(w * t) + 0.03 * np.sin(3 * w * t) - 0.04 * np.cos(5 * w * t)
        a = m.harmonic_amplitudes(t, v, 100.0, 7e-3, 17e-3)
        self.assertAlmostEqual(a[2], 0.03, delta=1e-5)
        self.assertAlmostEqual(a[4], 0.04, delta=1e-5)
        self.assertAlmostEqual(m.thd_percent(a), 5.0, delta=0.01)

    def test_harmonics_need_the_whole_window(self):
        t = np.linspace(0, 12e-3, 4001)
        with self.assertRaises(m.MeasureError):
            m.harmonic_amplitudes(t, np.sin(2 * np.pi * 100 * t), 100.0, 7e-3, 17e-3)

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


def run_bench(folder, bench):
    """measure.main in folder; returns (exit code, printed figures as a dict)."""
    cwd = os.getcwd()
    out = io.StringIO()
    os.chdir(folder)
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            rc = m.main(["measure.py", bench])
    finally:
        os.chdir(cwd)
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return rc, figures


def copy_case(name, folder, as_name):
    with open(os.path.join(CASES, name)) as f, open(os.path.join(folder, as_name), "w") as g:
        g.write(f.read())


class Fallback(unittest.TestCase):
    """A run whose operating point fell back to the transient one gives no figure."""

    def setUp(self):
        self.d = tempfile.mkdtemp()
        f = np.logspace(-3, 6, 361)
        h = bandpass(f)
        np.savetxt(os.path.join(self.d, "ac_h.txt"), np.column_stack([f, h.real, h.imag]))

    def test_solved_log_passes(self):
        # homotopies that failed and then completed are a solved operating point
        m.check_solved(os.path.join(CASES, "run_solved.txt"))
        copy_case("run_solved.txt", self.d, "run.log")
        rc, fig = run_bench(self.d, "ac")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["gain_db"], 40.0, delta=0.01)

    def test_fallback_log_refused(self):
        with self.assertRaises(m.MeasureError):
            m.check_solved(os.path.join(CASES, "run_fallback.txt"))
        copy_case("run_fallback.txt", self.d, "run.log")
        for bench in ("ac", "pseudores"):
            rc, fig = run_bench(self.d, bench)
            self.assertEqual(rc, 1)
            self.assertEqual(fig, {})

    def test_missing_log_refused(self):
        rc, fig = run_bench(self.d, "ac")
        self.assertEqual(rc, 1)
        self.assertEqual(fig, {})

    def test_forced_fallback_in_ngspice(self):
        # the case deck starves ngspice's homotopies; without its option line it solves
        deck = open(os.path.join(CASES, "op_fallback.sp")).read()
        solved = "".join(ln for ln in deck.splitlines(True) if not ln.startswith(".option"))
        for text, falls_back in ((deck, True), (solved, False)):
            d = tempfile.mkdtemp()
            open(os.path.join(d, "deck.sp"), "w").write(text)
            with open(os.path.join(d, "run.log"), "w") as log:
                subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log,
                               stderr=subprocess.STDOUT, check=True, timeout=120)
            self.assertIn("vb = 2.61", open(os.path.join(d, "run.log")).read())
            if falls_back:
                with self.assertRaises(m.MeasureError):
                    m.check_solved(os.path.join(d, "run.log"))
                self.assertEqual(run_bench(d, "pseudores")[0], 1)
            else:
                m.check_solved(os.path.join(d, "run.log"))
                self.assertEqual(run_bench(d, "pseudores")[0], 0)


def tran_case(folder, dm_dev=3e-3, cm_dev=5e-3, tstop=17e-3, thd=0.02):
    """Synthetic tran data: en at 0.1 ms, ready at 0.75 ms, final values dm 1 mV and
    cm 0.45 V, one deviation of dm and one of cm after ready, 500 nA from vdd, then a
    2.5 mV tone from 2 ms amplified 100 times with a 2nd harmonic of thd."""
    t = np.linspace(0, tstop, int(tstop / 0.5e-6) + 1)
    en = np.where(t >= 0.1e-3, 1.0, 0.0)
    ready = np.where(t >= 0.75e-3, 1.0, 0.0)
    dm = np.full_like(t, 1e-3)
    cm = np.full_like(t, 0.45)
    dm[np.abs(t - 1.0e-3) < 1e-9] += dm_dev
    cm[np.abs(t - 1.5e-3) < 1e-9] -= cm_dev
    dm[t < 0.75e-3] = 0.3                      # before ready: not judged
    w = 2 * np.pi * 100
    tone = np.where(t >= 2e-3, np.sin(w * (t - 2e-3)), 0.0)
    vin = 5e-3 * tone
    harm = np.where(t >= 2e-3, np.sin(2 * w * (t - 2e-3)), 0.0)
    dm = dm + 100 * vin + thd * 0.5 * harm
    cm = cm + np.where(t >= 2e-3, 0.02 * tone ** 2, 0.0)
    ivdd = np.full_like(t, -500e-9)
    cols = []
    for v in (en, ready, cm + dm / 2, cm - dm / 2, ivdd, vin):
        cols += [t, v]
    np.savetxt(os.path.join(folder, "tran_wave.txt"), np.column_stack(cols))
    with open(os.path.join(folder, "tran_scalars.txt"), "w") as f:
        f.write("vdd 1.0\niref 25e-9\niref_v 0.4\nfin_dm 1e-3\nfin_cm 0.45\n")
    copy_case("run_solved.txt", folder, "run.log")


class Tran(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def test_known_answers(self):
        tran_case(self.d)
        rc, fig = run_bench(self.d, "tran")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["wake_ms"], 0.65, delta=0.001)
        self.assertAlmostEqual(fig["wake_err_mv"], 5.0, delta=0.01)
        self.assertAlmostEqual(fig["power_nw"], 500 + 0.4 * 25, delta=0.01)
        self.assertAlmostEqual(fig["gain_db"], 40.0, delta=0.005)
        self.assertAlmostEqual(fig["thd_pct"], 2.0, delta=0.01)
        self.assertAlmostEqual(fig["cm_excursion_mv"], 20.0, delta=0.01)
        self.assertAlmostEqual(fig["out_dm_mv"], 1.0, delta=0.001)     # outp above outn
        self.assertAlmostEqual(fig["ref_dm_mv"], 1.0, delta=0.001)
        self.assertAlmostEqual(fig["out_cm_v"], 0.45, delta=1e-5)

    def test_worst_of_dm_and_cm_both_orders(self):
        tran_case(self.d, dm_dev=5e-3, cm_dev=3e-3)
        self.assertAlmostEqual(run_bench(self.d, "wake")[1]["wake_err_mv"], 5.0, delta=0.01)
        tran_case(self.d, dm_dev=3e-3, cm_dev=5e-3)
        self.assertAlmostEqual(run_bench(self.d, "wake")[1]["wake_err_mv"], 5.0, delta=0.01)

    def test_wake_run_to_2ms(self):
        tran_case(self.d, tstop=2e-3)
        rc, fig = run_bench(self.d, "wake")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["wake_ms"], 0.65, delta=0.001)
        self.assertNotIn("gain_db", fig)
        self.assertEqual(run_bench(self.d, "tran")[0], 1)   # no whole cycle of the tone

    def test_run_cut_short_fails(self):
        tran_case(self.d, tstop=1.5e-3)
        self.assertEqual(run_bench(self.d, "wake")[0], 1)

    def test_garbled_inputs_fail(self):
        tran_case(self.d)
        copy_case("tran_scalars_garbled.txt", self.d, "tran_scalars.txt")
        self.assertEqual(run_bench(self.d, "tran")[0], 1)
        tran_case(self.d)
        with open(os.path.join(self.d, "tran_scalars.txt"), "w") as f:
            f.write("vdd 1.0\niref 25e-9\niref_v 0.4\nfin_dm 1e-3\n")     # fin_cm missing
        self.assertEqual(run_bench(self.d, "tran")[0], 1)
        tran_case(self.d)
        d = np.loadtxt(os.path.join(self.d, "tran_wave.txt"))
        np.savetxt(os.path.join(self.d, "tran_wave.txt"), d[:, :10])      # five vectors
        self.assertEqual(run_bench(self.d, "tran")[0], 1)


def poweron_case(folder, rises=((1.5e-3, 3e-3, 1e-3),), tramp=1e-3, vfinal=1.1, tstop=2.6e-3,
                 ready_at_start=False):
    """Synthetic power-on data: vdd ramps from 0 to vfinal in tramp; final values dm 1 mV and
    cm 0.5 V. rises: (time, dm error, cm error) of each ready rise, ready high from each
    rise to 0.1 ms after it (to the end for the last); the outputs carry the given errors
    around each rise and sit at the final values elsewhere."""
    t = np.linspace(0, tstop, int(tstop / 0.5e-6) + 1)
    vdd = np.clip(t / tramp, 0, 1) * vfinal
    dm = np.full_like(t, 1e-3)
    cm = np.full_like(t, 0.5)
    high = np.zeros_like(t, dtype=bool)
    for k, (tr, edm, ecm) in enumerate(rises):
        end = tr + 0.1e-3 if k + 1 < len(rises) else tstop + 1
        high |= (t >= tr) & (t < end)
        near = np.abs(t - tr) < 20e-6
        dm[near] += edm
        cm[near] -= ecm
    if ready_at_start:
        high |= True
    ready = np.where(high, vdd, 0.0)
    cols = []
    for v in (vdd, ready, cm + dm / 2, cm - dm / 2):
        cols += [t, v]
    np.savetxt(os.path.join(folder, "poweron_wave.txt"), np.column_stack(cols))
    with open(os.path.join(folder, "poweron_scalars.txt"), "w") as f:
        f.write("vdd %g\ntramp %g\n" % (vfinal, tramp))
    # READY points from the corner's supply down: dm 1 mV throughout, cm 0.5 V at the
    # corner's supply and 0.5 V/V under it
    with open(os.path.join(folder, "poweron_ref.txt"), "w") as f:
        for k in range(int(round((vfinal - 0.85) / 0.05)) + 1):
            v = vfinal - 0.05 * k
            f.write("%g 1e-3 %g\n" % (v, 0.5 - 0.5 * (vfinal - v)))
    copy_case("run_solved.txt", folder, "run.log")


class PowerOn(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def test_known_answer(self):
        poweron_case(self.d)
        rc, fig = run_bench(self.d, "poweron")
        self.assertEqual(rc, 0)
        self.assertEqual(fig["rises"], 1)
        self.assertAlmostEqual(fig["ready_ms"], 1.5, delta=0.001)
        self.assertAlmostEqual(fig["err_mv"], 3.0, delta=0.01)

    def test_worst_rise_in_both_orders(self):
        poweron_case(self.d, rises=((1.2e-3, 2e-3, 0), (2.0e-3, 0, 7e-3)))
        rc, fig = run_bench(self.d, "poweron")
        self.assertEqual(fig["rises"], 2)
        self.assertAlmostEqual(fig["ready_ms"], 1.2, delta=0.001)
        self.assertAlmostEqual(fig["err_mv"], 7.0, delta=0.01)
        poweron_case(self.d, rises=((1.2e-3, 0, 7e-3), (2.0e-3, 2e-3, 0)))
        self.assertAlmostEqual(run_bench(self.d, "poweron")[1]["err_mv"], 7.0, delta=0.01)

    def test_ready_high_from_power_up_counts(self):
        # ready follows the supply from 0 V: a rise where the supply reaches VDD_LOGIC,
        # with the outputs still at vss, against the READY point at that supply
        poweron_case(self.d, rises=(), ready_at_start=True)
        d = np.loadtxt(os.path.join(self.d, "poweron_wave.txt"))
        t = d[:, 0]
        for col in (5, 7):
            d[:, col] = np.where(t < 1.5e-3, 0.0, d[:, col])   # outputs at vss until 1.5 ms
        np.savetxt(os.path.join(self.d, "poweron_wave.txt"), d)
        rc, fig = run_bench(self.d, "poweron")
        self.assertEqual(fig["rises"], 1)
        self.assertAlmostEqual(fig["ready_ms"], m.VDD_LOGIC / 1.1, delta=0.002)
        self.assertAlmostEqual(fig["err_mv"], 1e3 * (0.5 - 0.5 * (1.1 - m.VDD_LOGIC)), delta=0.01)

    def test_falling_ready_is_no_rise(self):
        poweron_case(self.d, rises=(), ready_at_start=True)
        d = np.loadtxt(os.path.join(self.d, "poweron_wave.txt"))
        d[:, 3] = np.where(d[:, 0] < 2e-3, d[:, 3], 0.0)     # ready falls at 2 ms
        np.savetxt(os.path.join(self.d, "poweron_wave.txt"), d)
        fig = run_bench(self.d, "poweron")[1]
        self.assertEqual(fig["rises"], 1)
        self.assertAlmostEqual(fig["ready_ms"], m.VDD_LOGIC / 1.1, delta=0.002)

    def test_no_rise_prints_no_error(self):
        poweron_case(self.d, rises=())
        rc, fig = run_bench(self.d, "poweron")
        self.assertEqual(rc, 0)
        self.assertEqual(fig["rises"], 0)
        self.assertNotIn("err_mv", fig)

    def test_rise_on_a_ramp_against_the_supply_of_that_moment(self):
        # a 10 ms ramp: ready rises at 9 ms (0.99 V), the outputs 2 mV under the READY
        # point at 0.99 V (0.445 V in common mode), so 57 mV under the corner's
        poweron_case(self.d, rises=((9e-3, 0, 0),), tramp=10e-3, tstop=12e-3)
        d = np.loadtxt(os.path.join(self.d, "poweron_wave.txt"))
        near = np.abs(d[:, 0] - 9e-3) < 20e-6
        for col in (5, 7):
            d[near, col] -= 0.5 - 0.445 + 2e-3
        np.savetxt(os.path.join(self.d, "poweron_wave.txt"), d)
        rc, fig = run_bench(self.d, "poweron")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["ready_ms"], 9.0, delta=0.001)
        self.assertAlmostEqual(fig["err_mv"], 2.0, delta=0.05)   # the rise falls half a sample early

    def test_cut_short_or_garbled_fails(self):
        poweron_case(self.d, tstop=0.8e-3)
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        poweron_case(self.d)
        with open(os.path.join(self.d, "poweron_scalars.txt"), "w") as f:
            f.write("vdd 1.1\n")                                     # tramp missing
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        poweron_case(self.d)
        os.remove(os.path.join(self.d, "poweron_ref.txt"))
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        poweron_case(self.d)
        with open(os.path.join(self.d, "poweron_ref.txt"), "w") as f:
            f.write("1.0 1e-3 0.45\n0.95 1e-3 0.425\n")                # no 1.1 V point
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        poweron_case(self.d, rises=((0.9e-3, 0, 0),))                   # rise at 0.99 V
        with open(os.path.join(self.d, "poweron_ref.txt"), "w") as f:
            f.write("1.1 1e-3 0.5\n1.05 1e-3 0.475\n")                # no point under 1.05 V
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        poweron_case(self.d)
        d = np.loadtxt(os.path.join(self.d, "poweron_wave.txt"))
        np.savetxt(os.path.join(self.d, "poweron_wave.txt"), d[:, :6])      # three vectors
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)
        os.remove(os.path.join(self.d, "poweron_wave.txt"))
        self.assertEqual(run_bench(self.d, "poweron")[0], 1)


def poweron_self_case(folder, rises=((1.5e-3, 3e-3, 1e-3),), wake_err=(4e-3, 0.0), vfinal=1.1,
                      drift=0.0, ten=0.1e-3, trd=0.95e-3, tstop_w=1.5e-3):
    """Synthetic poweron_self data: the power-on and READY points of poweron_case, the READY
    points' drift over the last quarter of their runs (drift, V, on the corner's supply), and
    a wake at the corner's supply with en rising at ten and ready at trd, the outputs off
    their READY point (dm 1 mV, cm 0.5 V) by wake_err = (dm error, cm error) around the rise
    of ready."""
    poweron_case(folder, rises=rises, vfinal=vfinal)
    ref = np.loadtxt(os.path.join(folder, "poweron_ref.txt"), ndmin=2)
    with open(os.path.join(folder, "poweron_drift.txt"), "w") as f:
        for v in ref[:, 0]:
            f.write("%g %g 0\n" % (v, drift if abs(v - vfinal) < 1e-9 else 0.0))
    t = np.linspace(0, tstop_w, int(tstop_w / 0.5e-6) + 1)
    vdd = np.full_like(t, vfinal)
    en = np.where(t >= ten, vfinal, 0.0)
    ready = np.where(t >= trd, vfinal, 0.0)
    dm = np.full_like(t, 1e-3)
    cm = np.full_like(t, 0.5)
    near = np.abs(t - trd) < 20e-6
    dm[near] += wake_err[0]
    cm[near] += wake_err[1]
    cols = []
    for v in (vdd, en, ready, cm + dm / 2, cm - dm / 2):
        cols += [t, v]
    np.savetxt(os.path.join(folder, "wake_wave.txt"), np.column_stack(cols))


class PowerOnSelf(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def test_known_answer(self):
        poweron_self_case(self.d)
        rc, fig = run_bench(self.d, "poweron_self")
        self.assertEqual(rc, 0)
        self.assertEqual(fig["rises"], 1)
        self.assertAlmostEqual(fig["ready_ms"], 1.5, delta=0.001)
        self.assertAlmostEqual(fig["err_mv"], 3.0, delta=0.01)
        self.assertAlmostEqual(fig["wake_ms"], 0.85, delta=0.001)
        self.assertAlmostEqual(fig["wake_err_mv"], 4.0, delta=0.01)
        self.assertAlmostEqual(fig["err_less_wake_mv"], 3.0, delta=0.01)   # wake under 10 mV

    def test_wake_beyond_the_limit_in_both_orders(self):
        # power-on 15 mV, its wake 12 mV: held to 10 mV plus nothing of the wake's 2 mV over
        poweron_self_case(self.d, rises=((1.5e-3, 15e-3, 0),), wake_err=(12e-3, 0))
        fig = run_bench(self.d, "poweron_self")[1]
        self.assertAlmostEqual(fig["err_less_wake_mv"], 13.0, delta=0.01)
        # power-on 12 mV, its wake 15 mV (in common mode, under READY): no worse, 7 mV
        poweron_self_case(self.d, rises=((1.5e-3, 12e-3, 0),), wake_err=(0, -15e-3))
        fig = run_bench(self.d, "poweron_self")[1]
        self.assertAlmostEqual(fig["wake_err_mv"], 15.0, delta=0.01)
        self.assertAlmostEqual(fig["err_less_wake_mv"], 7.0, delta=0.01)

    def test_rise_on_the_ramp_against_the_supply_of_that_moment(self):
        # ready at 0.9 ms on a 1 ms ramp to 1.1 V (0.99 V): the outputs 2 mV over the READY
        # point of 0.99 V (cm 0.445 V), interpolated between the points of 1.0 and 0.95 V
        poweron_self_case(self.d, rises=((0.9e-3, 0, 0),))
        d = np.loadtxt(os.path.join(self.d, "poweron_wave.txt"))
        near = np.abs(d[:, 0] - 0.9e-3) < 20e-6
        for col in (5, 7):
            d[near, col] -= 0.5 - 0.445 - 2e-3
        np.savetxt(os.path.join(self.d, "poweron_wave.txt"), d)
        fig = run_bench(self.d, "poweron_self")[1]
        self.assertAlmostEqual(fig["ready_ms"], 0.9, delta=0.001)
        # the rise falls half a sample early, 0.28 mV lower on the ramp
        self.assertAlmostEqual(fig["err_mv"], 2.0, delta=0.2)

    def test_no_power_on_rise_prints_no_row_figure(self):
        poweron_self_case(self.d, rises=())
        rc, fig = run_bench(self.d, "poweron_self")
        self.assertEqual(rc, 0)
        self.assertEqual(fig["rises"], 0)
        self.assertNotIn("err_mv", fig)
        self.assertNotIn("err_less_wake_mv", fig)
        self.assertIn("wake_err_mv", fig)

    def test_no_wake_rise_prints_no_row_figure(self):
        poweron_self_case(self.d, trd=2e-3)
        fig = run_bench(self.d, "poweron_self")[1]
        self.assertIn("err_mv", fig)
        self.assertNotIn("err_less_wake_mv", fig)

    def test_reference_at_a_rail_fails(self):
        # the unstarted state: both outputs at vss in the READY points, and the power-on
        # and the wake 500 mV off alike, which the wake's allowance would otherwise pass
        poweron_self_case(self.d, rises=((1.5e-3, 0, 0.5),), wake_err=(0, -0.5))
        with open(os.path.join(self.d, "poweron_ref.txt")) as f:
            rows = [ln.split() for ln in f if ln.strip()]
        with open(os.path.join(self.d, "poweron_ref.txt"), "w") as f:
            for r in rows:
                f.write("%s 1e-3 0.02\n" % r[0])
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        # one output within 100 mV of the supply
        poweron_self_case(self.d)
        with open(os.path.join(self.d, "poweron_ref.txt")) as f:
            rows = [ln.split() for ln in f if ln.strip()]
        with open(os.path.join(self.d, "poweron_ref.txt"), "w") as f:
            for r in rows:
                f.write("%s 0.5 %g\n" % (r[0], float(r[0]) - 0.3))
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)

    def test_unsettled_or_garbled_fails(self):
        poweron_self_case(self.d, drift=0.2e-3)                  # READY point still moving
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d, drift=-0.2e-3)
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d, drift=0.05e-3)                 # settled enough
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 0)
        poweron_self_case(self.d)
        os.remove(os.path.join(self.d, "poweron_drift.txt"))
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d)
        with open(os.path.join(self.d, "poweron_drift.txt"), "w") as f:
            f.write("1.1 0 0\n")                                    # one supply of several
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d, vfinal=1.1)
        d = np.loadtxt(os.path.join(self.d, "wake_wave.txt"))
        d[:, 1] = 1.0                                                # wake not at 1.1 V
        np.savetxt(os.path.join(self.d, "wake_wave.txt"), d)
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d, ten=2e-3)                         # en never rises
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        poweron_self_case(self.d)
        d = np.loadtxt(os.path.join(self.d, "wake_wave.txt"))
        np.savetxt(os.path.join(self.d, "wake_wave.txt"), d[:, :8])        # four vectors
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)
        os.remove(os.path.join(self.d, "wake_wave.txt"))
        self.assertEqual(run_bench(self.d, "poweron_self")[0], 1)


def por_case(folder, release=0.6, assert_at=0.45, vtop=1.0, tstop=111e-3, idd=80e-12):
    """Synthetic por data: vdd rises to vtop in 10 ms, holds 1 ms, falls to 0.1 V by 111 ms;
    por follows vdd below release on the way up and below assert_at on the way down."""
    t = np.linspace(0, tstop, int(tstop / 10e-6) + 1)
    vdd = np.interp(t, [0, 10e-3, 11e-3, 111e-3], [0, vtop, vtop, 0.1])
    rising = t <= 10.5e-3
    low = np.where(rising, vdd < release, vdd < assert_at)
    por = np.where(low, vdd, 0.0)
    ivdd = np.where((t > 10e-3) & (t < 11e-3), -idd, -2 * idd)
    np.savetxt(os.path.join(folder, "por_wave.txt"), np.column_stack([t, vdd, t, por, t, ivdd]))
    copy_case("run_solved.txt", folder, "run.log")


class Por(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def test_known_answers(self):
        por_case(self.d)
        rc, fig = run_bench(self.d, "por")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["release_v"], 0.6, delta=0.002)
        self.assertAlmostEqual(fig["assert_v"], 0.45, delta=0.002)
        self.assertAlmostEqual(fig["i_na"], 0.08, delta=1e-4)

    def test_levels_not_swapped(self):
        por_case(self.d, release=0.45, assert_at=0.6)
        fig = run_bench(self.d, "por")[1]
        self.assertAlmostEqual(fig["release_v"], 0.45, delta=0.002)
        self.assertAlmostEqual(fig["assert_v"], 0.6, delta=0.002)

    def test_no_reassert_prints_no_level(self):
        por_case(self.d, assert_at=0.0)
        rc, fig = run_bench(self.d, "por")
        self.assertEqual(rc, 0)
        self.assertNotIn("assert_v", fig)

    def test_never_released_or_cut_short_fails(self):
        por_case(self.d, release=2.0)
        self.assertEqual(run_bench(self.d, "por")[0], 1)
        por_case(self.d, tstop=20e-3)
        self.assertEqual(run_bench(self.d, "por")[0], 1)
        por_case(self.d)
        d = np.loadtxt(os.path.join(self.d, "por_wave.txt"))
        np.savetxt(os.path.join(self.d, "por_wave.txt"), d[:, :4])
        self.assertEqual(run_bench(self.d, "por")[0], 1)


class Dead(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def case(self, level=0.2, start=0.0):
        v = np.linspace(start, 0.5, 501)
        dead = np.where(v < level, 1.0, 0.0)
        np.savetxt(os.path.join(self.d, "dead_sweep.txt"), np.column_stack([v, dead, v, np.full_like(v, 1.0)]))
        copy_case("run_solved.txt", self.d, "run.log")

    def test_known_level(self):
        self.case(0.2)
        rc, fig = run_bench(self.d, "dead")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["dead_level_v"], 0.2, delta=0.001)
        self.case(0.12)
        self.assertAlmostEqual(run_bench(self.d, "dead")[1]["dead_level_v"], 0.12, delta=0.001)

    def test_low_at_vss_or_never_falling_fails(self):
        self.case(0.0)
        self.assertEqual(run_bench(self.d, "dead")[0], 1)
        self.case(0.7)
        self.assertEqual(run_bench(self.d, "dead")[0], 1)
        self.case(0.2, start=0.1)
        self.assertEqual(run_bench(self.d, "dead")[0], 1)
        os.remove(os.path.join(self.d, "dead_sweep.txt"))
        self.assertEqual(run_bench(self.d, "dead")[0], 1)


OTAEQ_CASE = os.path.join(CASES, "otaeq")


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
        return {name: open(os.path.join(OTAEQ_CASE, name)).read() for name in ("otaeq_scalars.txt", "otaeq_op.txt")}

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


class CoreOpenLoop(unittest.TestCase):
    """A single pole: A0 = 1e5 (100 dB) at 3 Hz, so |A(3 kHz)| 3 kHz = 3e5 Hz within 1e-6."""

    def write(self, d, f, a):
        np.savetxt(os.path.join(d, "core_a.txt"), np.column_stack([f, a.real, a.imag]))

    def test_known_answer(self):
        d = tempfile.mkdtemp()
        f = np.logspace(-2, 5, 141)
        self.write(d, f, 1e5 / (1 + 1j * f / 3.0))
        copy_case("run_solved.txt", d, "run.log")
        rc, fig = run_bench(d, "core_ol")
        self.assertEqual(rc, 0)
        self.assertAlmostEqual(fig["a0_db"], 100.0, delta=0.01)
        self.assertAlmostEqual(fig["gbw_ol_hz"], 3e5, delta=3e3)

    def test_sweep_must_start_at_10_mhz(self):
        d = tempfile.mkdtemp()
        f = np.logspace(0, 5, 101)
        self.write(d, f, 1e5 / (1 + 1j * f / 3.0))
        copy_case("run_solved.txt", d, "run.log")
        self.assertEqual(run_bench(d, "core_ol")[0], 1)

    def test_missing_or_garbled_fails(self):
        d = tempfile.mkdtemp()
        copy_case("run_solved.txt", d, "run.log")
        self.assertEqual(run_bench(d, "core_ol")[0], 1)
        open(os.path.join(d, "core_a.txt"), "w").write("0.01 1e5 0\n0.1 x 0\n")
        self.assertEqual(run_bench(d, "core_ol")[0], 1)
