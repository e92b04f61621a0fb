#!/usr/bin/env python3
import os
import re
import subprocess
import sys


class BenchError(Exception):
    """The simulation did not run to a readable verdict."""


KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/verilog")

# The kit's functional cell models, with a 1 ns clock-to-Q on every flop: the
# timing models leave their delayed inputs undriven in Icarus.
GATES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1",
         os.path.join(KIT_VERILOG, "primitives.v"),
         os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v"),
         "build/seq/aegna_seq_syn.v"]

# BENCHES
RUNS = {
    "seqtb": [("rtl", ["rtl/aegna_seq.sv", "model/aegna_model.sv", "tb/aegna_seqtb.sv"])],
    "seqreset": [("rtl", ["rtl/aegna_seq.sv", "tb/aegna_seqreset.sv"]),
                 ("netlist", GATES + ["tb/aegna_seqreset.sv"])],
}

FAILURES = re.compile(r"^failures = (\d+)$")


def parse_log(text, returncode):
    """Failures counted by a bench's log; the bench exits non-zero exactly when there are some."""
    counts = [int(m.group(1)) for m in map(FAILURES.match, text.splitlines()) if m]
    if len(counts) != 1:
        raise BenchError("%d 'failures = N' lines in the log, expected one" % len(counts))
    failures = counts[0]
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL at "))
    if listed != failures:
        raise BenchError("the log lists %d failures and counts %d" % (listed, failures))
    if (returncode != 0) != (failures != 0):
        raise BenchError("simulator exit code %d with %d failures" % (returncode, failures))
    return failures


def read_log(path, returncode):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BenchError("cannot read %s: %s" % (path, e))
    return parse_log(text, returncode), text


def run(bench, out_dir):
    total = 0
    for name, sources in RUNS[bench]:
        missing = [s for s in sources if not s.startswith("-") and not os.path.isfile(s)]
        if missing:
            raise BenchError("missing %s" % ", ".join(missing))
        image = os.path.join(out_dir, "%s_%s.vvp" % (bench, name))
        log = os.path.join(out_dir, "%s_%s.log" % (bench, name))
        compiled = subprocess.run(["iverilog", "-g2012", "-I", "tb", "-o", image] + sources,
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            sys.stderr.write(compiled.stdout + compiled.stderr)
            raise BenchError("iverilog failed on the %s run" % name)
        with open(log, "w") as f:
            simulated = subprocess.run(["vvp", "-n", image], stdout=f, stderr=subprocess.STDOUT)
        failures, text = read_log(log, simulated.returncode)
        for line in text.splitlines():
            if line.startswith("FAIL at "):
                print("%s: %s" % (name, line))
        print("%s run: %d failures" % (name, failures))
        total += failures
    return total


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        sys.stderr.write("usage: seqbench.py %s\n" % "|".join(RUNS))
        return 2
    out_dir = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "seq", argv[1])
    os.makedirs(out_dir, exist_ok=True)
    try:
        failures = run(argv[1], out_dir)
    except (BenchError, OSError) as e:
        sys.stderr.write("seqbench %s: %s\n" % (argv[1], e))
        return 1
    print("failures = %d" % failures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
