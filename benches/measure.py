#!/usr/bin/env python3
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """The data cannot give the figure (missing, garbled, out of range)."""


# ---------------------------------------------------------------- readers

def read_columns(path, ncols=None):
    """Numeric table written by wrdata; every row must have the same width."""
    try:
        with open(path) as f:
            rows = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    if not rows:
        raise MeasureError("%s is empty" % path)
    width = len(rows[0])
    if ncols is not None and width != ncols:
        raise MeasureError("%s: %d columns, expected %d" % (path, width, ncols))
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise MeasureError("%s: a value is not a number" % path)
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError("%s: rows of unequal width" % path)
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s: a value is not finite" % path)
    return data


def read_complex(path):
    """One complex vector against frequency: columns f, re, im."""
    d = read_columns(path, 3)
    f = d[:, 0]
    if np.any(np.diff(f) <= 0):
        raise MeasureError("%s: frequency not increasing" % path)
    return f, d[:, 1] + 1j * d[:, 2]


def read_real(path, nvec):
    """nvec real vectors against one scale: columns (t, v1, t, v2, ...)."""
    d = read_columns(path, 2 * nvec)
    t = d[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError("%s: scale not increasing" % path)
    return t, [d[:, 2 * k + 1] for k in range(nvec)]


# ------------------------------------------------------- frequency figures

def _interp_logf(f, y, f0):
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError("%g Hz outside the sweep" % f0)
    return float(np.interp(math.log10(f0), np.log10(f), y))


def _crossing_logf(f, y, level, start, direction):
    """Frequency where y crosses level, searching from index start towards
    direction (+1 up in frequency, -1 down), interpolated in log f."""
    i = start
    while 0 <= i + direction < len(f):
        j = i + direction
        if (y[i] - level) * (y[j] - level) <= 0 and y[i] != y[j]:
            a = (level - y[i]) / (y[j] - y[i])
            lf = math.log10(f[i]) + a * (math.log10(f[j]) - math.log10(f[i]))
            return 10 ** lf
        i = j
    return None


def band_figures(f, h, fmid=100.0):
    """gain_db at fmid; fh_hz and fl_hz where the gain is 3.01 dB under it,
    above and below fmid.  A band edge outside the sweep is None."""
    mag = 20 * np.log10(np.abs(h))
    g = _interp_logf(f, mag, fmid)
    k = int(np.searchsorted(f, fmid))
    fh = _crossing_logf(f, mag, g - 3.01, min(k, len(f) - 1), +1)
    fl = _crossing_logf(f, mag, g - 3.01, max(k - 1, 0), -1)
    return g, fh, fl


def phase_margin(f, t):
    """180 deg + phase of the loop gain t where |t| falls through 1 (the first
    crossing above the lowest frequency).  The phase there is taken in
    (-360, 0] deg: a negative-feedback loop gain starts near 0 deg and lags, and
    reading the crossing's phase alone keeps a low-frequency pole-zero pair (or a
    numerically noisy start) from adding a turn."""
    mag = 20 * np.log10(np.abs(t))
    if mag[0] <= 0:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    for i in range(len(f) - 1):
        if mag[i] > 0 >= mag[i + 1]:
            a = mag[i] / (mag[i] - mag[i + 1])
            z = t[i] * (1 - a) + t[i + 1] * a
            p = math.degrees(math.atan2(z.imag, z.real))
            while p > 0:
                p -= 360
            while p <= -360:
                p += 360
            fc = 10 ** (math.log10(f[i]) + a * (math.log10(f[i + 1]) - math.log10(f[i])))
            return 180.0 + p, fc
    raise MeasureError("loop gain never crosses 1")


# ----------------------------------------------------------- time figures

def first_crossing(t, v, level, rising=True, after=0.0):
    """Time of the first crossing of level after `after`, linear in t."""
    for i in range(len(t) - 1):
        if t[i + 1] < after:
            continue
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[i] + (t[i + 1] - t[i]) * a / (a - b)
    return None


def harmonic_amplitudes(t, v, freq, t0, t1, count=5):
    """Least-squares amplitudes of the fundamental and its harmonics up to count (with
    offset and a linear drift) over [t0, t1]; the data must cover the whole window."""
    if len(t) < 2 or t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError("the data do not cover %g to %g s" % (t0, t1))
    m = (t >= t0) & (t <= t1)
    if m.sum() < 20 * count:
        raise MeasureError("too few points in the fit window")
    tt, vv = t[m], v[m]
    cols = [np.ones_like(tt), tt - tt[0]]
    for k in range(1, count + 1):
        w = 2 * math.pi * freq * k
        cols += [np.sin(w * tt), np.cos(w * tt)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), vv, rcond=None)
    return [float(math.hypot(coef[2 * k], coef[2 * k + 1])) for k in range(1, count + 1)]


def thd_percent(amplitudes):
    """100 * rms of the harmonics over the fundamental, from harmonic_amplitudes."""
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoidal, non-uniform steps)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError("no points in [%g, %g]" % (t0, t1))
    trap = getattr(np, "trapezoid", None) or np.trapz
    return float(trap(v[m], t[m]) / (t[m][-1] - t[m][0]))


def worst_deviation(t, series, finals, t0, t1):
    """Largest |x(t) - final| over [t0, t1] of several series."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 1:
        raise MeasureError("empty window")
    return max(float(np.max(np.abs(x[m] - xf))) for x, xf in zip(series, finals))


# ---------------------------------------------------------------- benches

def read_scalars(path):
    """name value pairs, one per line (written by the deck with echo)."""
    out = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    for ln in lines:
        if not ln.strip():
            continue
        p = ln.split()
        if len(p) != 2:
            raise MeasureError("%s: unparsed line %r" % (path, ln))
        try:
            out[p[0]] = float(p[1])
        except ValueError:
            raise MeasureError("%s: unparsed line %r" % (path, ln))
    return out


# ngspice's own words when every homotopy failed and it took the transient operating point
FALLBACK_MARKS = ("source stepping failed", "transient op started")


def check_solved(path="run.log"):
    """Refuse a run whose operating point fell back to ngspice's transient one: the TOhm
    input nodes do not settle there, so every figure of that run is void."""
    try:
        text = open(path, errors="replace").read()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    low = text.lower()
    for mark in FALLBACK_MARKS:
        if mark in low:
            raise MeasureError("%s: '%s': the operating point fell back to the transient "
                               "one and the run's figures are void" % (path, mark))


def bench_ac():
    f, h = read_complex("ac_h.txt")
    g, fh, fl = band_figures(f, h)
    print("gain_db = %.4f" % g)
    if fh is not None:
        print("fh_hz = %.6g" % fh)
    if fl is not None:
        print("fl_hz = %.6g" % fl)


def open_loop_figures(f, a, f0=0.01, fg=3e3):
    """DC gain (dB) as |A| at f0, the sweep's first point, and |A(fg)| fg."""
    if abs(f[0] - f0) > 1e-6 * f0:
        raise MeasureError("the sweep does not start at %g Hz" % f0)
    mag = np.abs(a)
    a_g = 10 ** _interp_logf(f, np.log10(mag), fg)
    return 20 * math.log10(mag[0]), a_g * fg


def bench_core_ol():
    f, a = read_complex("core_a.txt")
    a0_db, gbw = open_loop_figures(f, a)
    print("a0_db = %.3f" % a0_db)
    print("gbw_ol_hz = %.6g" % gbw)


def bench_stab():
    for name, fn in (("dm_pm_deg", "stab_dm.txt"), ("cm_pm_deg", "stab_cm.txt")):
        f, t = read_complex(fn)
        pm, fc = phase_margin(f, t)
        print("%s = %.3f" % (name, pm))
        print("%s_fc_hz = %.6g" % (name[:2], fc))
    worst = None
    for fn in ("stab_rdm.txt", "stab_rcm.txt", "stab_rdm_lo.txt", "stab_rcm_lo.txt"):
        f, t = read_complex(fn)
        pm, fc = phase_margin(f, t)
        print("rst_%s_pm_deg = %.3f" % (fn[6:-4], pm))
        worst = pm if worst is None else min(worst, pm)
    print("rst_pm_deg = %.3f" % worst)


def bench_cmrr():
    f, hd = read_complex("cmrr_dm.txt")
    f2, hc = read_complex("cmrr_cm.txt")
    if len(f) != len(f2) or np.any(f != f2):
        raise MeasureError("the two sweeps differ")
    adm = 10 ** (_interp_logf(f, 20 * np.log10(np.abs(hd)), 50.0) / 20)
    acm = 10 ** (_interp_logf(f, 20 * np.log10(np.abs(hc)), 50.0) / 20)
    print("cmrr_db = %.3f" % (20 * math.log10(adm / acm)))


TONE_START = 2e-3
FIT_WINDOW = (7e-3, 17e-3)       # one whole cycle after the tone's first half-cycle


def bench_wake():
    """Wake figures of the tran deck, which a run to 2 ms (no tone) also gives."""
    s = read_scalars("tran_scalars.txt")
    for k in ("vdd", "iref", "iref_v", "fin_dm", "fin_cm"):
        if k not in s:
            raise MeasureError("tran_scalars.txt lacks %s" % k)
    t, (en, ready, outp, outn, ivdd, vin) = read_real("tran_wave.txt", 6)
    if t[-1] < TONE_START * (1 - 1e-9):
        raise MeasureError("the run stopped at %g s, before the rest window's end" % t[-1])
    half = s["vdd"] / 2
    dm, cm = outp - outn, (outp + outn) / 2
    ten = first_crossing(t, en, half, True, 0.0)
    trd = first_crossing(t, ready, half, True, 0.0)
    if ten is not None and trd is not None:
        print("wake_ms = %.5f" % ((trd - ten) * 1e3))
        err = worst_deviation(t, (dm, cm), (s["fin_dm"], s["fin_cm"]), trd, TONE_START)
        print("wake_err_mv = %.4f" % (err * 1e3))
    period = 1 / 32768.0
    p = s["vdd"] * window_mean(t, -ivdd, TONE_START - 16 * period, TONE_START) + s["iref_v"] * s["iref"]
    print("power_nw = %.3f" % (p * 1e9))
    print("out_dm_mv = %.4f" % (float(np.interp(TONE_START, t, dm)) * 1e3))
    print("out_cm_v = %.5f" % float(np.interp(TONE_START, t, cm)))
    print("ref_dm_mv = %.4f" % (s["fin_dm"] * 1e3))
    print("ref_cm_v = %.5f" % s["fin_cm"])
    return t, outp, outn, vin


def bench_tran():
    t, outp, outn, vin = bench_wake()
    t0, t1 = FIT_WINDOW
    aout = harmonic_amplitudes(t, outp - outn, 100.0, t0, t1)
    ain = harmonic_amplitudes(t, vin, 100.0, t0, t1, count=1)[0]
    print("gain_db = %.4f" % (20 * math.log10(aout[0] / ain)))
    print("thd_pct = %.4f" % thd_percent(aout))
    m = t >= TONE_START
    cm = (outp + outn)[m] / 2
    print("cm_excursion_mv = %.3f" % ((cm.max() - cm.min()) * 1e3))


def bench_startup():
    s = read_scalars("startup_scalars.txt")
    for k in ("vdd", "fin_dm", "fin_cm"):
        if k not in s:
            raise MeasureError("startup_scalars.txt lacks %s" % k)
    t, (ready, outp, outn) = read_real("startup_wave.txt", 3)
    trd = first_crossing(t, ready, s["vdd"] / 2, True, 0.0)
    if trd is None:
        return
    print("ready_ms = %.5f" % (trd * 1e3))
    err = worst_deviation(t, (outp - outn, (outp + outn) / 2), (s["fin_dm"], s["fin_cm"]), trd, 2e-3)
    print("err_mv = %.4f" % (err * 1e3))


# ready is judged from the supply's lowest specified level, 0.9 V (less 1 % for the ramp's
# end): under it the kit cells need not hold logic levels, and during a 10 us ramp at
# ss_cold they do not.
VDD_LOGIC = 0.891


def ready_rises(t, vdd, ready):
    """Times at which ready becomes asserted (above half the supply, with the supply above
    VDD_LOGIC); ready already high when the supply reaches VDD_LOGIC counts as a rise."""
    high = (ready > vdd / 2) & (vdd >= VDD_LOGIC)
    rises = []
    for i in range(len(t)):
        if high[i] and (i == 0 or not high[i - 1]):
            if i == 0 or vdd[i - 1] < VDD_LOGIC:
                rises.append(float(t[i]))
                continue
            a, b = ready[i - 1] - vdd[i - 1] / 2, ready[i] - vdd[i] / 2
            rises.append(float(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)))
    return rises


def ready_points(path):
    """READY operating points against the supply: columns vdd, dm, cm; rows in any order,
    supplies distinct. Returns the three columns sorted by supply."""
    d = read_columns(path, 3)
    d = d[np.argsort(d[:, 0])]
    if len(d) < 1 or np.any(np.diff(d[:, 0]) <= 0):
        raise MeasureError("%s: supplies not distinct" % path)
    return d[:, 0], d[:, 1], d[:, 2]


def poweron_errors(s, ref_v, ref_dm, ref_cm, path):
    """Power-on wave (vdd, ready, outp, outn) against the READY points: the rises of ready
    and the worst deviation of the differential and common-mode outputs at them, each from
    the READY point at the supply of that moment (None without a rise)."""
    t, (vdd, ready, outp, outn) = read_real(path, 4)
    if t[-1] < s["tramp"]:
        raise MeasureError("the run stopped at %g s, before the ramp's end" % t[-1])
    rises = ready_rises(t, vdd, ready)
    if not rises:
        return rises, None
    dm, cm = outp - outn, (outp + outn) / 2
    err = 0.0
    for tr in rises:
        v = float(np.interp(tr, t, vdd))
        if not (ref_v[0] - 1e-6 <= v <= ref_v[-1] + 1e-6):
            raise MeasureError("ready rose at %.3f V, outside the READY points' %.3f to %.3f V"
                               % (v, ref_v[0], ref_v[-1]))
        fin_dm, fin_cm = np.interp(v, ref_v, ref_dm), np.interp(v, ref_v, ref_cm)
        err = max(err, abs(float(np.interp(tr, t, dm)) - fin_dm), abs(float(np.interp(tr, t, cm)) - fin_cm))
    return rises, err


def poweron_setup():
    s = read_scalars("poweron_scalars.txt")
    for k in ("vdd", "tramp"):
        if k not in s:
            raise MeasureError("poweron_scalars.txt lacks %s" % k)
    ref_v, ref_dm, ref_cm = ready_points("poweron_ref.txt")
    if abs(ref_v[-1] - s["vdd"]) > 1e-6:
        raise MeasureError("poweron_ref.txt lacks the corner's supply")
    return s, ref_v, ref_dm, ref_cm


def bench_poweron():
    s, ref_v, ref_dm, ref_cm = poweron_setup()
    rises, err = poweron_errors(s, ref_v, ref_dm, ref_cm, "poweron_wave.txt")
    print("rises = %d" % len(rises))
    if rises:
        print("ready_ms = %.5f" % (rises[0] * 1e3))
        print("err_mv = %.4f" % (err * 1e3))


# The wake row's limit: a sample whose own wake from en ends further from its READY point
# than this is held to that wake instead (poweron_self).
WAKE_LIMIT_MV = 10.0
# The READY points of poweron_self are reached in time; over the last quarter of that run
# the outputs must stay this close to their end values.
SETTLED_V = 1e-4
# No resting state with pd low has an output this close to a rail (the plan's rule).
RAIL_GAP_V = 0.1


def bench_poweron_self():
    """Power-on and wake from en of one mismatch sample (benches/poweron_self.sp)."""
    s, ref_v, ref_dm, ref_cm = poweron_setup()
    dv, ddm, dcm = ready_points("poweron_drift.txt")
    if len(dv) != len(ref_v) or np.any(np.abs(dv - ref_v) > 1e-6):
        raise MeasureError("poweron_drift.txt does not match the READY points' supplies")
    worst = float(max(np.max(np.abs(ddm)), np.max(np.abs(dcm))))
    if worst > SETTLED_V:
        raise MeasureError("a READY point was %.3f mV off its end value over the last quarter "
                           "of its run: not settled" % (worst * 1e3))
    # A reference at rest near a rail (the channel's unstarted state at vss) would put the
    # power-on and the wake equally far off, and the row would pass on the wake's allowance.
    lo = np.minimum(ref_cm + ref_dm / 2, ref_cm - ref_dm / 2)
    hi = np.maximum(ref_cm + ref_dm / 2, ref_cm - ref_dm / 2)
    if np.any(lo < RAIL_GAP_V) or np.any(hi > ref_v - RAIL_GAP_V):
        raise MeasureError("a READY point has an output within %.0f mV of a rail: the "
                           "reference has not started" % (RAIL_GAP_V * 1e3))
    t, (vdd, en, ready, outp, outn) = read_real("wake_wave.txt", 5)
    if np.any(np.abs(vdd - s["vdd"]) > 1e-3):
        raise MeasureError("wake_wave.txt: the supply is not at the corner's level")
    half = s["vdd"] / 2
    ten = first_crossing(t, en, half, True, 0.0)
    if ten is None:
        raise MeasureError("wake_wave.txt: en never rises")
    trd = first_crossing(t, ready, half, True, ten)
    rises, err = poweron_errors(s, ref_v, ref_dm, ref_cm, "poweron_wave.txt")
    print("rises = %d" % len(rises))
    if rises:
        print("ready_ms = %.5f" % (rises[0] * 1e3))
        print("err_mv = %.4f" % (err * 1e3))
    if trd is None:
        return
    werr = max(abs(float(np.interp(trd, t, outp - outn)) - ref_dm[-1]),
               abs(float(np.interp(trd, t, (outp + outn) / 2)) - ref_cm[-1]))
    print("wake_ms = %.5f" % ((trd - ten) * 1e3))
    print("wake_err_mv = %.4f" % (werr * 1e3))
    if rises:
        print("err_less_wake_mv = %.4f" % (err * 1e3 - max(0.0, werr * 1e3 - WAKE_LIMIT_MV)))


def bench_por():
    """release_v and assert_v: vdd where por crosses half the supply, falling on the
    rising ramp and rising on the falling ramp; i_na over the last 0.5 ms of the hold."""
    t, (vdd, por, ivdd) = read_real("por_wave.txt", 3)
    top = int(np.argmax(vdd))
    t_top = t[top]
    if t[-1] < t_top + 2e-3 or vdd[-1] > 0.5 * vdd[top]:
        raise MeasureError("the run stopped before the falling ramp")
    high = por > vdd / 2
    rel = next((i for i in range(1, top + 1) if high[i - 1] and not high[i] and vdd[i] > 0.1), None)
    if rel is None or high[top]:
        raise MeasureError("por never released on the rising ramp")
    print("release_v = %.4f" % vdd[rel])
    hold_end = t_top + 0.9e-3
    asr = next((i for i in range(top + 1, len(t)) if high[i] and not high[i - 1] and t[i] > hold_end), None)
    if asr is not None:
        print("assert_v = %.4f" % vdd[asr])
    print("i_na = %.4f" % (window_mean(t, -ivdd, hold_end - 0.5e-3, hold_end) * 1e9))


def bench_dead():
    """dead_level_v: the swept output level where dead falls through half the supply."""
    v, (dead, vdd) = read_real("dead_sweep.txt", 2)
    if v[0] > 1e-3 or dead[0] < vdd[0] / 2:
        raise MeasureError("dead is not high with the outputs at vss")
    level = first_crossing(v, dead - vdd / 2, 0.0, rising=False)
    if level is None:
        raise MeasureError("dead never fell in the sweep")
    print("dead_level_v = %.4f" % level)


def bench_pdown():
    t, (ivdd, outp, outn) = read_real("pdown_wave.txt", 3)
    i1 = window_mean(t, -ivdd, 0.5e-3, 1e-3)
    i2 = window_mean(t, -ivdd, 1.5e-3, 2e-3)
    print("i_na = %.4f" % (max(i1, i2) * 1e9))
    print("i_clk_low_na = %.4f" % (i1 * 1e9))
    print("i_clk_high_na = %.4f" % (i2 * 1e9))
    print("out_level_mv = %.4f" % (max(np.max(np.abs(outp[t > 0.5e-3])), np.max(np.abs(outn[t > 0.5e-3]))) * 1e3))


def bench_noise():
    """Shares of the input-referred noise (uVrms, 1 Hz to 1 kHz) by block and the
    largest devices, from ngspice's per-device totals (print all after .noise)."""
    tot_in = tot_out = None
    parts = {}
    try:
        lines = open("noise_parts.txt").read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read noise_parts.txt: %s" % e)
    for ln in lines:
        if "=" not in ln:
            continue
        name, val = [x.strip() for x in ln.split("=", 1)]
        try:
            v = float(val)
        except ValueError:
            raise MeasureError("noise_parts.txt: unparsed line %r" % ln)
        if name == "inoise_total":
            tot_in = v
        elif name == "onoise_total":
            tot_out = v
        elif name.startswith(("onoise_total.", "onoise_total_")):
            dev = name[len("onoise_total."):]
            if dev.endswith(("1overf", ".id", ".igs", ".igd", ".igb", ".rg", ".rs", ".rd",
                             ".rbps", ".rbpd", ".rbpb", ".rbsb", ".rbdb", "_thermal")):
                continue
            parts[dev] = v
    if not tot_in or not tot_out or not parts:
        raise MeasureError("noise_parts.txt lacks the totals or the device lines")
    g = tot_out / tot_in
    blocks = {}
    for dev, v in parts.items():
        tok = dev.split(".")
        key = tok[tok.index("xdut") + 1] if "xdut" in tok[:-1] else "bench"
        blocks[key] = blocks.get(key, 0.0) + (v / g) ** 2
    for key in sorted(blocks):
        print("share_%s_uv = %.3f" % (key.replace("-", "_"), math.sqrt(blocks[key]) * 1e6))
    top = sorted(parts.items(), key=lambda kv: -kv[1])[:8]
    for dev, v in top:
        short = dev.replace("m.xdut.", "").split(".msky130")[0].replace(".", "_")
        print("dev_%s_uv = %.3f" % (short, v / g * 1e6))


def read_op_table(path):
    """Lines 'name id vds vdsat' (absolute values) written by the deck."""
    rows = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    for ln in lines:
        if not ln.strip() or ln.startswith("#"):
            continue
        p = ln.split()
        if len(p) != 4:
            raise MeasureError("%s: unparsed line %r" % (path, ln))
        try:
            rows[p[0]] = tuple(float(x) for x in p[1:])
        except ValueError:
            raise MeasureError("%s: unparsed line %r" % (path, ln))
    if not rows:
        raise MeasureError("%s has no device" % path)
    return rows


def worst_headroom(rows, min_current=1e-12):
    """(device, |Vds| - |Vdsat|) of the device with the least headroom among those
    that carry current (switches and starved branches are not judged)."""
    live = [(n, vds - vdsat) for n, (i, vds, vdsat) in rows.items() if i > min_current]
    if not live:
        raise MeasureError("no device carries current")
    return min(live, key=lambda x: x[1])


def bench_otaeq(k=1, m_=2, p=3):
    s = read_scalars("otaeq_scalars.txt")
    need = ("gma1", "gm11", "gma4", "gmc10", "cga4", "cgc10", "n", "gm1", "gmf", "ctot", "cc",
            "vra4", "a0", "a3k")
    for key in need:
        if key not in s:
            raise MeasureError("otaeq_scalars.txt lacks %s" % key)
    if s["gma1"] <= 0 or s["cc"] <= 0 or s["ctot"] <= s["cc"]:
        raise MeasureError("non-physical gma1, Cc or CL")
    if s["a0"] <= 0 or s["a3k"] <= 0:
        raise MeasureError("non-physical open-loop gain")
    rows = read_op_table("otaeq_op.txt")
    if "ota.xma4" not in rows or rows["ota.xma4"][0] <= 0:
        raise MeasureError("otaeq_op.txt lacks the folding diode ota.xma4")
    cl = s["ctot"] - s["cc"]
    gm1, gmf, gm2 = s["gm1"], s["gmf"], s["gm11"]
    print("gm_ratio = %.4f" % (gm1 / s["gma1"]))
    print("zp_ratio = %.4f" % (gmf / ((1 + cl / s["cc"]) * gm1)))
    print("n = %.3f" % s["n"])
    print("cc_pf = %.4f" % (s["cc"] * 1e12))
    print("cl_pf = %.4f" % (cl * 1e12))
    print("gbw_hz = %.6g" % (gm1 / (2 * math.pi * s["cc"])))
    print("gbw_ol_hz = %.6g" % (s["a3k"] * 3e3))
    print("a0_db = %.3f" % (20 * math.log10(s["a0"])))
    print("fp2_hz = %.6g" % (gm2 / (2 * math.pi * cl)))
    if gmf > gm1:
        print("fz_hz = %.6g" % (gm1 * gm2 / (2 * math.pi * (gmf - gm1) * s["cc"])))
    # the folding mirror's source degeneration: gm R = gm V(R) / I
    degen = s["gma4"] * abs(s["vra4"]) / rows["ota.xma4"][0]
    print("degen_gmr = %.3f" % degen)
    print("fp3_hz = %.6g" % (s["gma4"] / ((1 + degen) * (1 + k + m_) * s["cga4"]) / (2 * math.pi)))
    print("fp4_hz = %.6g" % (s["gmc10"] / ((1 + p + s["n"]) * s["cgc10"]) / (2 * math.pi)))
    dev, hr = worst_headroom(rows)
    print("headroom_mv = %.2f" % (hr * 1e3))
    print("headroom_worst_%s_mv = %.2f" % (dev.replace(".", "_"), hr * 1e3))
    for tail in ("ota.xm0", "ota.xm0b"):
        if tail in rows:
            print("tail_%s_vds_mv = %.2f" % (tail[4:], rows[tail][1] * 1e3))
    for name in ("ota.xm0", "ota.xm0b", "ota.xm0f", "ota.xma1", "ota.xmc1", "ota.xmb1", "ota.xmc10",
                 "ota.xm10", "ota.xmf1", "ota.xmib1", "ota.xm13", "ota.xm11", "cmfb.xmt"):
        if name in rows:
            print("i_%s_na = %.3f" % (name.replace(".", "_"), rows[name][0] * 1e9))
    print("vgp_minus_voutp_mv = %.4f" % (s.get("vgp_minus_voutp", float("nan")) * 1e3))


def bench_log_only():
    """Benches whose deck prints its own figures: the post only refuses a fallback."""


BENCHES = {"core_ol": bench_core_ol, "otaeq": bench_otaeq, "noise": bench_noise, "ac": bench_ac, "stab": bench_stab,
           "cmrr": bench_cmrr, "tran": bench_tran, "wake": bench_wake, "startup": bench_startup,
           "poweron": bench_poweron, "poweron_self": bench_poweron_self, "por": bench_por, "dead": bench_dead,
           "pdown": bench_pdown, "pseudores": bench_log_only, "seq_smoke": bench_log_only}


def main(argv):
    # signoff runs a bench's post script from the project root; the data is in the run folder
    if os.environ.get("SIGNOFF_DIR"):
        os.chdir(os.environ["SIGNOFF_DIR"])
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write("usage: measure.py {%s}\n" % "|".join(sorted(BENCHES)))
        return 2
    try:
        check_solved()
        BENCHES[argv[1]]()
    except MeasureError as e:
        sys.stderr.write("measure %s: %s\n" % (argv[1], e))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
