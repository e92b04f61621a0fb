import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "benches", "seqbench.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import seqbench as sb  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class ParseLog(unittest.TestCase):
    def test_pass(self):
        self.assertEqual(sb.parse_log(case("seqtb_pass.txt"), 0), 0)

    def test_failing_log_counts(self):
        # the planted late ready: one failure for each of the 26 wakes
        self.assertEqual(sb.parse_log(case("seqtb_ready_late.txt"), 1), 26)

    def test_failing_log_with_exit_zero(self):
        with self.assertRaises(sb.BenchError):
            sb.parse_log(case("seqtb_ready_late.txt"), 0)

    def test_passing_log_with_exit_nonzero(self):
        with self.assertRaises(sb.BenchError):
            sb.parse_log(case("seqtb_pass.txt"), 1)

    def test_truncated(self):
        with self.assertRaises(sb.BenchError):
            sb.parse_log(case("seqtb_truncated.txt"), 1)

    def test_count_disagrees(self):
        lines = case("seqtb_ready_late.txt").splitlines()
        lines.remove(next(ln for ln in lines if ln.startswith("FAIL at ")))
        with self.assertRaises(sb.BenchError):
            sb.parse_log("\n".join(lines), 1)

    def test_two_counts(self):
        with self.assertRaises(sb.BenchError):
            sb.parse_log(case("seqtb_pass.txt") + "failures = 0\n", 0)

    def test_missing_file(self):
        with self.assertRaises(sb.BenchError):
            sb.read_log(os.path.join(tempfile.mkdtemp(), "none.log"), 0)


class Runner(unittest.TestCase):
    def run_in(self, root, bench):
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(root, "out"))
        return subprocess.run([sys.executable, SCRIPT, bench], cwd=root, env=env,
                              capture_output=True, text=True)

    def test_missing_sources_fail(self):
        for bench in ("seqtb", "seqreset"):
            r = self.run_in(tempfile.mkdtemp(), bench)
            self.assertNotEqual(r.returncode, 0)
            self.assertNotIn("failures =", r.stdout)

    def test_unknown_bench_fails(self):
        r = self.run_in(tempfile.mkdtemp(), "nobench")
        self.assertNotEqual(r.returncode, 0)

    def test_stuck_model_fails(self):
        root = tempfile.mkdtemp()
        for d in ("rtl", "tb", "model"):
            os.makedirs(os.path.join(root, d))
        shutil.copy(os.path.join(ROOT, "rtl", "aegna_seq.sv"), os.path.join(root, "rtl"))
        shutil.copy(os.path.join(ROOT, "tb", "aegna_seqtb.sv"), os.path.join(root, "tb"))
        shutil.copy(os.path.join(ROOT, "tb", "aegna_seq_checks.svh"), os.path.join(root, "tb"))
        shutil.copy(os.path.join(CASES, "seq_model_stuck.sv"),
                    os.path.join(root, "model", "aegna_model.sv"))
        r = self.run_in(root, "seqtb")
        self.assertEqual(r.returncode, 0, r.stderr)
        counts = [ln for ln in r.stdout.splitlines() if ln.startswith("failures = ")]
        self.assertEqual(len(counts), 1)
        self.assertGreater(int(counts[0].split("=")[1]), 0)


if __name__ == "__main__":
    unittest.main()
