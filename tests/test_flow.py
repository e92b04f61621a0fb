"""Short tests of the sequencer flow's figures (flow/figures.py): a routed report with
known figures, the worst of two corners in both orders, and reports that must fail."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "flow", "figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import figures as f  # noqa: E402


def report():
    with open(os.path.join(CASES, "report.txt")) as handle:
        return handle.read()


def as_dict(result):
    return dict(result)


def swap(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


class Known(unittest.TestCase):
    def test_routed_report(self):
        got = as_dict(f.figures(report()))
        self.assertEqual(got["violations"], 0)
        self.assertAlmostEqual(got["setup_slack_ss_ns"], 3039.5623, places=4)
        self.assertAlmostEqual(got["setup_slack_ff_ns"], 3050.6721, places=4)
        self.assertAlmostEqual(got["hold_slack_ss_ns"], 0.5453, places=4)
        self.assertAlmostEqual(got["hold_slack_ff_ns"], 0.1506, places=4)
        self.assertAlmostEqual(got["setup_slack_ns"], 3039.5623, places=4)
        self.assertAlmostEqual(got["hold_slack_ns"], 0.1506, places=4)

    def test_violations_add(self):
        text = report().replace("markers 0", "markers 3")
        text = text.replace("Found 0 net violations.", "Found 2 net violations.", 1)
        text = text.replace("Found 0 pin violations.", "Found 5 pin violations.", 1)
        self.assertEqual(as_dict(f.figures(text))["violations"], 5)

    def test_violated_slack_is_negative(self):
        text = report().replace("0.1506   slack (MET)", "-0.1506   slack (VIOLATED)")
        self.assertAlmostEqual(as_dict(f.figures(text))["hold_slack_ns"], -0.1506, places=4)


class WorstOfCorners(unittest.TestCase):
    def test_both_orders(self):
        for text, ss, ff in ((report(), 0.5453, 0.1506),
                             (swap(report(), "== hold ss", "== hold ff"), 0.1506, 0.5453)):
            got = as_dict(f.figures(text))
            self.assertAlmostEqual(got["hold_slack_ss_ns"], ss, places=4)
            self.assertAlmostEqual(got["hold_slack_ff_ns"], ff, places=4)
            self.assertAlmostEqual(got["hold_slack_ns"], 0.1506, places=4)

    def test_worst_path_group(self):
        # two path groups a section: the smaller slack of the two is the corner's
        text = report().replace("3039.5623   slack (MET)", "3514.2207   slack (MET)")
        self.assertAlmostEqual(as_dict(f.figures(text))["setup_slack_ss_ns"], 3514.2207, places=4)
        text = report().replace("30514.2207   slack (MET)", "2000.0000   slack (MET)")
        self.assertAlmostEqual(as_dict(f.figures(text))["setup_slack_ss_ns"], 2000.0, places=4)


class MustFail(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "report.log")
            with open(path, "w") as handle:
                handle.write(text)
            return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_whole_report_passes(self):
        done = self.run_script(report())
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("hold_slack_ns = 0.1506", done.stdout)

    def test_cut_report(self):
        with open(os.path.join(CASES, "report_cut.txt")) as handle:
            done = self.run_script(handle.read())
        self.assertEqual(done.returncode, 1)
        # cut inside the hold section of ss, before the ff sections
        self.assertIn("violations = 0", done.stdout)
        self.assertIn("setup_slack_ss_ns = 3039.5623", done.stdout)
        self.assertNotIn("setup_slack_ns", done.stdout)
        self.assertNotIn("hold_slack", done.stdout)

    def test_missing_corner(self):
        text = report().split("== hold ff")[0]
        done = self.run_script(text)
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("hold_slack_ns", done.stdout)
        self.assertIn("hold_slack_ss_ns", done.stdout)

    def test_no_path(self):
        head, tail = report().split("== hold ff")
        done = self.run_script(head + "== hold ff\nNo paths found.\n")
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("hold_slack_ns", done.stdout)

    def test_missing_drc_count(self):
        done = self.run_script(report().replace("markers 0\n", ""))
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("violations", done.stdout)

    def test_antenna_pins_without_nets(self):
        done = self.run_script(report().replace("Found 0 pin violations.", "Found 4 pin violations.", 1))
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("violations", done.stdout)

    def test_sign_against_status(self):
        done = self.run_script(report().replace("0.1506   slack (MET)", "-0.1506   slack (MET)"))
        self.assertEqual(done.returncode, 1)

    def test_missing_file(self):
        done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "nothing.log")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")

    def test_empty_report(self):
        done = self.run_script("")
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
