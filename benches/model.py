#!/usr/bin/env python3
import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

R_SOURCE_OHM = 100e3          # electrode source per side, as in the ac bench
NOISE_BAND_HZ = (1.0, 1e3)    # band of the noise fit and of the channel's noise row
GBW_FREQ_HZ = 3e3             # |A(f)| f is read here, near the loop's crossing
NGSPICE_MINUTES = 20

# ngspice's words for a run whose numbers are void
SPICE_FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|no such vector|singular matrix|too (few|many) parameters")


class BenchError(Exception):
    """A simulation failed or gave no usable figure."""


# ---------------------------------------------------------------- decks

def deck_text(path, header, netlist):
    """A bench deck made runnable at the corner: title, the corner's header and the cells
    that signoff gives, then the deck's own lines less its .lib and its copies of cells."""
    lines = Path(path).read_text().split("\n")
    if not lines[0].startswith("*"):
        raise BenchError("%s: no title line" % path)
    out = [lines[0], '.include "%s"' % header, '.include "%s"' % netlist]
    for line in lines[1:]:
        if re.match(r"(?i)\s*\.lib\s", line):
            continue
        if re.match(r"(?i)\s*\.include\s+\$ROOT/build/netlist/", line):
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def run_deck(name, deck, folder, header, netlist):
    """Run one deck in its own folder; any ngspice failure is an error."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_text(deck, header, netlist))
    with open(run / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError("%s: ngspice ran past %d minutes" % (name, NGSPICE_MINUTES))
    text = (run / "run.log").read_text(errors="replace")
    check_log(text, name)
    if done.returncode != 0:
        raise BenchError("%s: ngspice exit code %d" % (name, done.returncode))
    return run


def check_log(text, name):
    match = SPICE_FAILURE.search(text)
    if match:
        line = text[match.start():].split("\n")[0].strip() or text[match.start():].split("\n")[1].strip()
        raise BenchError("%s: ngspice: %s" % (name, line[:160]))
    for mark in measure.FALLBACK_MARKS:
        if mark in text.lower():
            raise BenchError("%s: the operating point fell back to the transient one" % name)


def measured(run, bench):
    """The figures that measure.py prints for a bench, read from its run folder."""
    here = os.getcwd()
    buffer = io.StringIO()
    try:
        os.chdir(run)
        with contextlib.redirect_stdout(buffer):
            measure.BENCHES[bench]()
    finally:
        os.chdir(here)
    return parse_figures(buffer.getvalue())


def parse_figures(text):
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise MeasureError("unparsed figure line %r" % line)
        out[match[1]] = float(match[2])
    return out


def scalars(path, names):
    s = measure.read_scalars(path)
    for name in names:
        if name not in s or not math.isfinite(s[name]):
            raise MeasureError("%s lacks %s" % (path, name))
    return s


# ------------------------------------------------------ block figures

def input_network(s):
    """Cin, Cf (with CA, CB in series), the rest of g's capacitance, and the pseudo-resistance,
    from model_input's meter currents."""
    cin, cf, ctot, ytr = s["cin"], s["cf"], s["ctot"], s["ytr"]
    if not (0 < cf < cin < ctot):
        raise MeasureError("non-physical input network: Cin %g, Cf %g, total %g F" % (cin, cf, ctot))
    if ytr <= 0:
        raise MeasureError("pseudo-resistor conductance %g S is not positive" % ytr)
    cp = ctot - cin - cf
    if cp < 0:
        raise MeasureError("negative parasitic capacitance at g: %g F" % cp)
    return {"cin": cin, "cf": cf, "cp": cp, "r0": 1.0 / ytr}


def r1_from_admittance(y):
    """R1 in series with Cin, from the complex admittance between e and g."""
    z = 1.0 / y
    if z.real <= 0 or z.imag >= 0:
        raise MeasureError("the e-to-g path is not a series RC: Z = %s" % z)
    return z.real


def fit_noise(f, density, band=NOISE_BAND_HZ):
    """White level and 1/f corner of a density in V/rtHz: S(f) = Sw (1 + fc/f) fitted by
    least squares on the relative error over band. Returns (sqrt(Sw), fc)."""
    f = np.asarray(f, float)
    density = np.asarray(density, float)
    if f.shape != density.shape or f.ndim != 1:
        raise MeasureError("noise data of unequal length")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if m.sum() < 10:
        raise MeasureError("fewer than 10 noise points in %g to %g Hz" % band)
    if not np.all(np.isfinite(density[m])) or np.any(density[m] <= 0):
        raise MeasureError("a noise density is not positive")
    s = density[m] ** 2
    a = np.column_stack([np.ones(m.sum()), 1.0 / f[m]]) / s[:, None]
    (sw, sf), *_ = np.linalg.lstsq(a, np.ones(m.sum()), rcond=None)
    if sw <= 0 or sf < -1e-9 * sw:
        raise MeasureError("the noise does not fit a white floor plus 1/f (Sw %g, Sw fc %g)" % (sw, sf))
    return math.sqrt(sw), max(sf, 0.0) / sw


def band_noise(white, corner, band=NOISE_BAND_HZ):
    """rms of Sw (1 + fc/f) over band."""
    f0, f1 = band
    return math.sqrt(white * white * ((f1 - f0) + corner * math.log(f1 / f0)))


def model_parameters(a0_db, gbw_hz, net, cin_core, noise_white, noise_corner, r1):
    """The model's parameters from the block figures: the loop's feedback factor and gain,
    the upper corner from the loop's time constant plus the input's (R1 + Rs) Cin, and the
    pseudo-resistor's corner."""
    if gbw_hz <= 0 or a0_db <= 0:
        raise MeasureError("non-physical open loop: A0 %g dB, GBW %g Hz" % (a0_db, gbw_hz))
    if cin_core < 0:
        raise MeasureError("negative core input capacitance %g F" % cin_core)
    a0 = 10 ** (a0_db / 20)
    ctot = net["cin"] + net["cf"] + net["cp"] + cin_core
    beta = net["cf"] / ctot
    loop = beta * a0
    gain = net["cin"] / net["cf"] * loop / (1 + loop)
    f_loop = beta * gbw_hz + gbw_hz / a0
    tau_in = (r1 + R_SOURCE_OHM) * net["cin"]
    return {
        "GAIN_DB": 20 * math.log10(gain),
        "FL_HZ": 1 / (2 * math.pi * net["r0"] * net["cf"]),
        "FH_HZ": 1 / (1 / f_loop + 2 * math.pi * tau_in),
        "f_loop": f_loop,
        # the core's input noise reaches the output with 1/beta, the signal with Cin/Cf
        "NOISE_V_RTHZ": noise_white * ctot / net["cin"],
        "NOISE_FC_HZ": noise_corner,
        "beta": beta,
    }


# ---------------------------------------------------------------- model run

def parse_sweep(text):
    """(f, gain_db) arrays of the model bench's output: the reference tone first."""
    f, g, done = [], [], False
    for line in text.splitlines():
        p = line.split()
        if not p or p[0] == "VCD" or line.startswith(("/", "VVP")) or "$finish" in line:
            continue
        if p[0] in ("ref", "tone") and len(p) == 3:
            try:
                fv, gv = float(p[1]), float(p[2])
            except ValueError:
                raise MeasureError("unparsed model line %r" % line)
            if not (math.isfinite(fv) and math.isfinite(gv)) or (p[0] == "ref") != (not f):
                raise MeasureError("model line out of place %r" % line)
            f.append(fv)
            g.append(gv)
        elif p[0] == "done" and len(p) == 1:
            done = True
        else:
            raise MeasureError("unparsed model line %r" % line)
    if not done or len(f) < 3:
        raise MeasureError("the model sweep did not finish")
    return np.array(f), np.array(g)


def sweep_figures(f, g):
    """Gain at the reference tone and the -3.01 dB point above it (measure.band_figures)."""
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the model's tones are not increasing")
    gain, fh, _ = measure.band_figures(f, 10 ** (g / 20), fmid=f[0])
    if fh is None:
        raise MeasureError("the model's gain never falls 3 dB within the sweep")
    return gain, fh


def error_pct(model, transistors):
    """100 |model - transistors| / transistors."""
    if not (transistors > 0 and model > 0):
        raise MeasureError("non-physical f_H: model %g, transistors %g" % (model, transistors))
    return 100 * abs(model - transistors) / transistors


def run_model(params, folder):
    run = Path(folder) / "model"
    run.mkdir(parents=True, exist_ok=True)
    flags = ["-Paegna_model_tb.%s=%.9g" % (k, params[k]) for k in ("GAIN_DB", "FL_HZ", "FH_HZ")]
    compile_ = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(run / "model_tb.vvp"),
                               str(ROOT / "model/aegna_model.sv"), str(ROOT / "tb/aegna_model_tb.sv")],
                              capture_output=True, text=True)
    (run / "iverilog.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise BenchError("iverilog failed, see %s" % (run / "iverilog.log"))
    done = subprocess.run(["vvp", "-n", str(run / "model_tb.vvp")], cwd=run, capture_output=True,
                          text=True, timeout=600)
    (run / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("vvp exit code %d, see %s" % (done.returncode, run / "vvp.log"))
    return sweep_figures(*parse_sweep(done.stdout))


# ---------------------------------------------------------------- bench

def environment():
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[k]).is_file():
            raise BenchError("%s names no file" % k)
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def bench():
    folder, header, netlist = environment()
    benches = ROOT / "benches"

    # CORE
    ol = measured(run_deck("core_ol", benches / "core_ol.sp", folder, header, netlist), "core_ol")
    eq = measured(run_deck("otaeq", benches / "otaeq.sp", folder, header, netlist), "otaeq")
    core_run = run_deck("model_core", benches / "model_core.sp", folder, header, netlist)
    core = scalars(core_run / "model_core.txt", ("cin_core",))
    f_n, (density,) = measure.read_real(core_run / "core_noise.txt", 1)
    white, corner = fit_noise(f_n, density)

    # INPUT NETWORK
    net_run = run_deck("model_input", benches / "model_input.sp", folder, header, netlist)
    s = scalars(net_run / "model_input.txt", ("ctot", "cin", "cf", "ytr", "r1re", "r1im"))
    net = input_network(s)
    r1 = r1_from_admittance(complex(s["r1re"], s["r1im"]))

    # MODEL
    params = model_parameters(ol["a0_db"], ol["gbw_ol_hz"], net, core["cin_core"], white, corner, r1)
    with open(folder / "aegna_model.params", "w") as f:
        for k in ("GAIN_DB", "FL_HZ", "FH_HZ", "NOISE_V_RTHZ", "NOISE_FC_HZ"):
            f.write("%s %.9g\n" % (k, params[k]))
    model_gain, model_fh = run_model(params, folder)

    # TRANSISTORS
    ac = measured(run_deck("ac", benches / "ac.sp", folder, header, netlist), "ac")
    if "fh_hz" not in ac:
        raise BenchError("the channel's ac bench gave no fh_hz")

    figures = [
        ("a0_db", ol["a0_db"]),
        ("gbw_ol_hz", ol["gbw_ol_hz"]),
        ("gbw_hz", eq["gbw_hz"]),
        ("gbw_ratio", ol["gbw_ol_hz"] / eq["gbw_hz"]),
        ("cin_pf", net["cin"] * 1e12),
        ("cf_ff", net["cf"] * 1e15),
        ("cp_ff", net["cp"] * 1e15),
        ("cin_core_ff", core["cin_core"] * 1e15),
        ("r0_tohm", net["r0"] * 1e-12),
        ("r1_kohm", r1 * 1e-3),
        ("beta", params["beta"]),
        ("noise_white_nv", white * 1e9),
        ("noise_corner_hz", corner),
        ("vn_model_uvrms", band_noise(params["NOISE_V_RTHZ"], corner) * 1e6),
        ("f_loop_hz", params["f_loop"]),
        ("fh_param_hz", params["FH_HZ"]),
        ("fl_param_hz", params["FL_HZ"]),
        ("model_gain_db", model_gain),
        ("fh_model_hz", model_fh),
        ("fh_hz", ac["fh_hz"]),
        ("gain_db", ac["gain_db"]),
        ("fh_err_pct", error_pct(model_fh, ac["fh_hz"])),
    ]
    for name, value in figures:
        print("%s = %.6g" % (name, value))


def main():
    try:
        bench()
    except (BenchError, MeasureError, OSError) as e:
        sys.stderr.write("model: %s\n" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
