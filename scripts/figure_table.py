#!/usr/bin/env python3
import csv
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_order(name):
    """Corners by name, then samples by number."""
    m = re.search(r"_sample_(\d+)$", name)
    return (1, name[:m.start()], int(m.group(1))) if m else (0, name, 0)


def read_run(folder):
    """Figures printed by the deck (run.log) and by the post (post.log), and the
    failures: ngspice errors and the post's complaint (a fallen-back operating point)."""
    figures, failures = {}, []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            failures.append("no %s (the run stopped before it)" % log)
            continue
        for line in open(path, errors="replace").read().splitlines():
            m = FIGURE.match(line)
            if m:
                figures[m.group(1)] = float(m.group(2))
            elif (log == "run.log" and line.startswith("Error")) or (log == "post.log" and line.strip()):
                failures.append(line.strip()[:200])
    # a run that failed gives no figure, as in signoff
    return ({} if failures else figures), failures


def collect(out):
    """{bench: {run: (figures, failures)}} from OUT/spec/BENCH/RUN/."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise SystemExit("%s: no spec folder (did signoff sim run?)" % out)
    result = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = sorted((r for r in os.listdir(path) if os.path.isdir(os.path.join(path, r))),
                      key=run_order)
        result[bench] = {r: read_run(os.path.join(path, r)) for r in runs}
    if not result:
        raise SystemExit("%s: no bench runs" % out)
    return result


def write(result, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "table.md"), "w") as md, \
            open(os.path.join(folder, "figures.csv"), "w", newline="") as f:
        values = csv.writer(f)
        values.writerow(["bench", "run", "figure", "value"])
        for bench, runs in result.items():
            names = sorted({n for figures, _ in runs.values() for n in figures})
            md.write("## %s\n\n| figure | %s |\n|---|%s\n" % (
                bench, " | ".join(runs), "---|" * len(runs)))
            for n in names:
                cells = ["%.5g" % runs[r][0][n] if n in runs[r][0] else "" for r in runs]
                md.write("| %s | %s |\n" % (n, " | ".join(cells)))
            md.write("\n")
            for r, (figures, failures) in runs.items():
                for n, v in sorted(figures.items()):
                    values.writerow([bench, r, n, "%.6g" % v])
                for text in failures:
                    md.write("- %s %s: %s\n" % (bench, r, text))
                    values.writerow([bench, r, "failure", text])
            md.write("\n")


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: figure_table.py SIGNOFF_OUT_FOLDER TABLE_FOLDER\n")
        return 2
    write(collect(argv[1]), argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
