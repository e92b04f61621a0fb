#!/usr/bin/env python3
"""Review finding R9 on transistors: en low pulses on aegna_seq.

    python3 scripts/r9_pulses.py measure         figures of one run of benches/r9_pulses.sp
    python3 scripts/r9_pulses.py table OUT... DIR   DIR/table.md from the runs under each OUT

A pulse fails where ready is above half supply while pd or rst_a is too, or where
ready is not back at the end of the run. measure prints nothing for a figure it
cannot read and exits with status 1."""
import math
import os
import re
import sys

import numpy as np

TCLK = 30.517578125e-6
CLOCK_DELAY = 10e-6
EN_RISE = 0.1e-3
READY_EDGES = 28
WAVE = "r9_wave.txt"
SIGNALS = ("v(en)", "v(pd)", "v(rst_a)", "v(ready)")
SUBSTEPS = 16
LEVEL = 0.45  # half the lowest supply, for the state before the pulse


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wave(path):
    """time and {signal: values} from wrdata with one scale and a header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise MeasureError("%s: no data" % path)
    header, rows = lines[0], lines[1:]
    if header[1:] != list(SIGNALS):
        raise MeasureError("%s: columns %s, expected time %s" % (path, " ".join(header), " ".join(SIGNALS)))
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError:
        raise MeasureError("%s: a value is not a number" % path)
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError("%s: rows of unequal width" % path)
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s: a value is not finite" % path)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("%s: time not increasing" % path)
    return time, {name: data[:, i + 1] for i, name in enumerate(SIGNALS)}


def refine(time, waves):
    """Each step cut into SUBSTEPS linear pieces: midpoints of the pieces, their length."""
    fraction = (np.arange(SUBSTEPS) + 0.5) / SUBSTEPS
    t0, dt = time[:-1], np.diff(time)
    mid = (t0[:, None] + dt[:, None] * fraction).ravel()
    length = np.repeat(dt / SUBSTEPS, SUBSTEPS)
    values = [(w[:-1, None] + np.diff(w)[:, None] * fraction).ravel() for w in waves]
    return mid, length, values


def crossings(time, wave, level, rising):
    """Times at which wave crosses level, rising or falling, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    w0, w1 = wave[index], wave[index + 1]
    return time[index] + (level - w0) / (w1 - w0) * (time[index + 1] - time[index])


def clock_edge(t):
    """Number of the last clock rising edge at or before t."""
    return math.floor((t - CLOCK_DELAY) / TCLK)


# FIGURES

def measure(time, waves):
    """[(name, value or MeasureError)] of one run."""
    en, pd, rst_a, ready = (waves[name] for name in SIGNALS)
    vdd = float(np.max(en))
    if vdd < 0.5:
        raise MeasureError("en never rises (peak %.3f V)" % vdd)
    half = 0.5 * vdd
    result = []

    falls = [t for t in crossings(time, en, half, False) if t > EN_RISE]
    rises = [t for t in crossings(time, en, half, True) if t > EN_RISE + 20e-9]
    if len(falls) != 1 or len(rises) != 1 or rises[0] <= falls[0]:
        raise MeasureError("en: %d falls and %d rises after its first rise, expected one low pulse"
                           % (len(falls), len(rises)))
    t_fall, t_rise = falls[0], rises[0]
    result.append(("pulse_ns", (t_rise - t_fall) * 1e9))
    result.append(("pulse_edge", clock_edge(t_fall) - clock_edge(EN_RISE)))
    before = np.searchsorted(time, t_fall - 100e-9)
    result.append(("pd_before_v", float(pd[before])))
    result.append(("rst_a_before_v", float(rst_a[before])))
    result.append(("ready_before_v", float(ready[before])))

    after = time >= t_fall - 20e-9
    result.append(("pd_peak_v", float(np.max(pd[after]))))
    result.append(("rst_a_peak_v", float(np.max(rst_a[after]))))
    result.append(("ready_min_v", float(np.min(ready[after]))))

    mid, length, (pd_m, rst_m, ready_m) = refine(time, (pd, rst_a, ready))
    late = mid >= t_fall - 20e-9
    result.append(("pd_high_us", float(np.sum(length[late & (pd_m > half)])) * 1e6))
    result.append(("rst_a_high_us", float(np.sum(length[late & (rst_m > half)])) * 1e6))

    # the failure: ready high over a restarting channel, anywhere in the run
    overlap = (ready_m > half) & ((pd_m > half) | (rst_m > half))
    result.append(("overlap_ns", float(np.sum(length[overlap])) * 1e9))
    result.append(("overlap_peak_v", float(np.max(np.minimum(ready_m, np.maximum(pd_m, rst_m))))))

    if ready[-1] > half:
        ready_rises = crossings(time, ready, half, True)
        last = ready_rises[-1] if len(ready_rises) else None
        if last is None or last < t_fall:
            # ready never fell
            result.append(("ready_low_us", 0.0))
            result.append(("ready_edges", 0))
        else:
            low = mid >= t_fall
            low &= mid <= last
            result.append(("ready_low_us", float(np.sum(length[low & (ready_m < half)])) * 1e6))
            result.append(("ready_edges", clock_edge(last) - clock_edge(t_rise)))
    else:
        error = MeasureError("ready is low at the end of the run")
        result.append(("ready_low_us", error))
        result.append(("ready_edges", error))
    return result


def print_figures(result):
    failed = False
    for name, value in result:
        if isinstance(value, MeasureError):
            sys.stderr.write("r9_pulses %s: %s\n" % (name, value))
            failed = True
        elif isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))
    return failed


# TABLE

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN = re.compile(r"^(?P<corner>\w+?)_edge_(?P<edge>[\d.]+)_width_(?P<width>[\d.]+)(?P<unit>[munp]?)$")
UNITS = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}
STATES = ("OFF", "WAKE", "SETTLE", "READY")


def read_run(folder):
    """Figures the post printed, and the run's failures (an ngspice error, a post complaint)."""
    figures, failures = {}, []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            failures.append("no %s" % log)
            continue
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
        for line in lines:
            m = FIGURE.match(line)
            if m and log == "post.log":
                figures[m.group(1)] = float(m.group(2))
            elif (log == "run.log" and line.startswith("Error")) or (log == "post.log" and line.strip() and not m):
                failures.append(line.strip()[:160])
    return figures, failures


def state(figures):
    """State of the sequencer just before the pulse, from its outputs."""
    try:
        pd, rst_a, ready = (figures[k] > LEVEL for k in ("pd_before_v", "rst_a_before_v", "ready_before_v"))
    except KeyError:
        return "?"
    if pd:
        return "OFF"
    if ready:
        return "READY"
    return "WAKE" if rst_a else "SETTLE"


def verdict(figures, failures):
    """ok, or the reasons of a failure."""
    reasons = list(failures)
    if "overlap_ns" not in figures:
        reasons.append("not measured")
    elif figures["overlap_ns"] > 0:
        reasons.append("ready high over pd or rst_a for %.3g ns" % figures["overlap_ns"])
    if "ready_edges" not in figures and "overlap_ns" in figures:
        reasons.append("ready not back")
    return "FAIL: " + "; ".join(reasons) if reasons else "ok"


def describe(figures, high_key, peak_key):
    if high_key not in figures:
        return "-"
    if figures[high_key] > 0:
        return "high %.3g us" % figures[high_key]
    return "low (peak %.3f V)" % figures[peak_key]


def describe_ready(figures):
    if "ready_min_v" not in figures:
        return "-"
    if "ready_low_us" not in figures:
        return "not back (min %.3f V)" % figures["ready_min_v"]
    if figures["ready_low_us"] == 0:
        return "high (min %.3f V)" % figures["ready_min_v"]
    if figures["ready_edges"] == 0:
        return "low %.3g us, high again before the next edge" % figures["ready_low_us"]
    return "low %.3g us, high on edge %d after en returned" % (figures["ready_low_us"], figures["ready_edges"])


def restarted(figures):
    """The wake began again: pd rose, or ready came a full wake after the pulse."""
    if "pd_high_us" not in figures or "ready_edges" not in figures:
        return "-"
    return "yes" if figures["pd_high_us"] > 0 or figures["ready_edges"] >= READY_EDGES else "no"


def collect(out):
    """[(state, width_ns, run, figures, failures)] of OUT/spec/r9_pulses/*."""
    folder = os.path.join(out, "spec", "r9_pulses")
    if not os.path.isdir(folder):
        raise MeasureError("%s: no runs of r9_pulses (did signoff sim run?)" % out)
    rows = []
    for run in sorted(os.listdir(folder)):
        if not os.path.isdir(os.path.join(folder, run)):
            continue
        m = RUN.match(run)
        if not m:
            raise MeasureError("%s: run name without edge and width" % run)
        width = float(m.group("width")) * UNITS[m.group("unit")]
        figures, failures = read_run(os.path.join(folder, run))
        rows.append((state(figures), width, run, figures, failures))
    if not rows:
        raise MeasureError("%s: no runs" % folder)
    return sorted(rows, key=row_order)


def row_order(row):
    """READY first, then WAKE, SETTLE, OFF and unread runs; narrow pulses first."""
    order = ("READY", "WAKE", "SETTLE", "OFF", "?")
    return (order.index(row[0]), row[1], row[2])


def table(rows):
    """Markdown of the rows of collect()."""
    lines = ["| run | state at the pulse | en low (ns) | pd | rst_a | ready | wake restarted | ready over pd or rst_a, peak (V) | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, width, run, figures, failures in rows:
        measured = "%.1f" % figures["pulse_ns"] if "pulse_ns" in figures else "%g (set)" % width
        peak = "%.3f" % figures["overlap_peak_v"] if "overlap_peak_v" in figures else "-"
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            run, name, measured, describe(figures, "pd_high_us", "pd_peak_v"),
            describe(figures, "rst_a_high_us", "rst_a_peak_v"), describe_ready(figures),
            restarted(figures), peak, verdict(figures, failures)))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 2 and argv[1] == "measure":
        # signoff runs a post script from the project root; the data is in the run folder
        folder = os.environ.get("SIGNOFF_DIR", ".")
        try:
            time, waves = read_wave(os.path.join(folder, WAVE))
            return 1 if print_figures(measure(time, waves)) else 0
        except MeasureError as error:
            sys.stderr.write("r9_pulses: %s\n" % error)
            return 1
    if len(argv) >= 4 and argv[1] == "table":
        try:
            rows = sorted(sum((collect(out) for out in argv[2:-1]), []), key=row_order)
        except MeasureError as error:
            sys.stderr.write("r9_pulses: %s\n" % error)
            return 1
        os.makedirs(argv[-1], exist_ok=True)
        with open(os.path.join(argv[-1], "table.md"), "w") as handle:
            handle.write(table(rows))
        failed = [row[2] for row in rows if verdict(row[3], row[4]) != "ok"]
        print("%d runs, %d failed%s" % (len(rows), len(failed), ": " + " ".join(failed) if failed else ""))
        return 1 if failed else 0
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
