import filecmp
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPTS = {
    "xschem/schematics.py": ("aegna_ota.sch", "aegna_cmfb.sch", "aegna_bias.sch", "aegna_por.sch",
                              "aegna_startup.sch"),
    "xschem/aegna_input_sch.py": ("aegna_input.sch",),
}


class TypedOut(unittest.TestCase):
    def test_committed_equal_script_output(self):
        for script, outputs in SCRIPTS.items():
            d = tempfile.mkdtemp()
            subprocess.run([sys.executable, script, d], cwd=ROOT, check=True)
            for name in outputs:
                with self.subTest(schematic=name):
                    self.assertTrue(filecmp.cmp(os.path.join(d, name),
                                                os.path.join(ROOT, "xschem", name), shallow=False))


if __name__ == "__main__":
    unittest.main()
