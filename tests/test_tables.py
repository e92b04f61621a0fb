import csv
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


class FigureTable(unittest.TestCase):
    def setUp(self):
        self.out = tempfile.mkdtemp()
        runs = os.path.join(self.out, "spec", "ac")
        write(os.path.join(runs, "tt", "run.log"), "Note: x\nout_cm_v = 0.45\niav = 1 from= 2\n")
        write(os.path.join(runs, "tt", "post.log"), "gain_db = 39.68\n")
        write(os.path.join(runs, "tt_sample_10", "run.log"), "out_cm_v = 0.44\n")
        write(os.path.join(runs, "tt_sample_10", "post.log"), "gain_db = 39.70\n")
        write(os.path.join(runs, "tt_sample_2", "run.log"), "out_cm_v = 0.43\n")
        write(os.path.join(runs, "tt_sample_2", "post.log"), "gain_db = 39.71\n")
        write(os.path.join(runs, "sf", "run.log"), open(os.path.join(CASES, "run_fallback.txt")).read())
        write(os.path.join(runs, "sf", "post.log"), "measure ac: run.log: 'source stepping failed'\n")

    def run_script(self, *args):
        return subprocess.run([sys.executable, "scripts/figure_table.py", *args], cwd=ROOT,
                              capture_output=True, text=True)

    def test_table(self):
        table = os.path.join(self.out, "table")
        self.assertEqual(self.run_script(self.out, table).returncode, 0)
        rows = list(csv.reader(open(os.path.join(table, "figures.csv"))))
        got = {(r[1], r[2]): r[3] for r in rows[1:]}
        self.assertEqual(got[("tt", "gain_db")], "39.68")
        self.assertEqual(got[("tt", "out_cm_v")], "0.45")
        self.assertNotIn(("tt", "iav"), got)                 # not a bare figure line
        self.assertEqual(got[("tt_sample_10", "gain_db")], "39.7")
        self.assertNotIn(("sf", "out_cm_v"), got)            # a failed run gives no figure
        self.assertIn("source stepping failed", got[("sf", "failure")])
        md = open(os.path.join(table, "table.md")).read()
        header = [ln for ln in md.splitlines() if ln.startswith("| figure")][0]
        self.assertLess(header.index("tt_sample_2"), header.index("tt_sample_10"))

    def test_empty_folder_fails(self):
        self.assertNotEqual(self.run_script(tempfile.mkdtemp(), tempfile.mkdtemp()).returncode, 0)


if __name__ == "__main__":
    unittest.main()
