import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class RtlBench(unittest.TestCase):
    def test_en_bench(self):
        out = os.path.join(tempfile.mkdtemp(), "en_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", "tb", "-o", out, "rtl/aegna_seq.sv",
                        "tb/aegna_seq_en_tb.sv"], cwd=ROOT, check=True)
        r = subprocess.run(["vvp", "-n", out], cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(r.stdout[-2000:])
        self.assertIn("failures = 0", r.stdout)
        self.assertEqual(r.returncode, 0)


class SeqToSpice(unittest.TestCase):
    def run_script(self, verilog_text):
        d = tempfile.mkdtemp()
        v = os.path.join(d, "in.v")
        open(v, "w").write(verilog_text)
        return subprocess.run([sys.executable, "scripts/seq2spice.py", v, os.path.join(d, "out.spice")],
                              cwd=ROOT, capture_output=True, text=True)

    def test_unknown_cell_fails(self):
        r = self.run_script("module aegna_seq(input clk, output q);\n"
                            "  sky130_fd_sc_hd__nokitcell_1 u0 (.A(clk), .Y(q));\nendmodule\n")
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_fails(self):
        r = self.run_script("this is not verilog\n")
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
