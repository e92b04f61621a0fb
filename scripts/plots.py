#!/usr/bin/env python3
import os
import sys

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
# RUN: a signoff run folder (build/signoff/aegna, or signoff sim --out RUN) with spec/ac,
# spec/noise and spec/tran, one folder per corner
USAGE = "usage: plots.py RUN OUT"


def load(path, columns):
    if not os.path.exists(path):
        raise SystemExit("plots: no %s" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SystemExit("plots: %s: %s" % (path, err))
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise SystemExit("plots: %s has %d columns, %d needed" % (path, data.shape[1], columns))
    return data


def gain_phase(run):
    """Frequency, gain in dB and phase in degrees of the differential transfer."""
    out = {}
    for corner in CORNERS:
        d = load(os.path.join(run, "spec", "ac", corner, "ac_h.txt"), 3)
        h = d[:, 1] + 1j * d[:, 2]
        out[corner] = (d[:, 0], 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h))))
    return out


def noise_density(run):
    """Frequency and input-referred noise density in nV/rtHz."""
    out = {}
    for corner in CORNERS:
        d = load(os.path.join(run, "spec", "noise", corner, "noise_density.txt"), 2)
        out[corner] = (d[:, 0], d[:, 1] * 1e9)
    return out


def wake(run):
    """Time in ms, ready, and the common-mode and differential outputs in mV."""
    out = {}
    for corner in CORNERS:
        d = load(os.path.join(run, "spec", "tran", corner, "tran_wave.txt"), 8)
        t = d[:, 0]
        keep = t <= 2e-3
        outp, outn = d[keep, 5], d[keep, 7]
        out[corner] = (t[keep] * 1e3, d[keep, 3], (outp + outn) / 2 * 1e3, (outp - outn) * 1e3)
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit(USAGE)
    run, dest = argv[1], argv[2]
    curves = gain_phase(run), noise_density(run), wake(run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(dest, exist_ok=True)

    # GAIN AND PHASE
    fig, (ax_gain, ax_phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner, (f, g, p) in curves[0].items():
        ax_gain.semilogx(f, g, COLOURS[corner], label=corner)
        ax_phase.semilogx(f, p, COLOURS[corner])
    ax_gain.set_ylabel("gain, dB")
    ax_gain.set_ylim(0, 45)
    ax_gain.legend()
    ax_phase.set_ylabel("phase, deg")
    ax_phase.set_xlabel("frequency, Hz")
    for ax in (ax_gain, ax_phase):
        ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(dest, "gain_phase.png"), dpi=90)

    # NOISE DENSITY
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for corner, (f, v) in curves[1].items():
        ax.loglog(f, v, COLOURS[corner], label=corner)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("input noise, nV/rtHz")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(dest, "noise_density.png"), dpi=90)

    # WAKE
    fig, (ax_cm, ax_dm) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner, (t, ready, cm, dm) in curves[2].items():
        ax_cm.plot(t, cm, COLOURS[corner], label=corner)
        ax_dm.plot(t, dm, COLOURS[corner])
        rise = t[np.argmax(ready > ready.max() / 2)]
        ax_cm.axvline(rise, color=COLOURS[corner], ls=":")
    ax_cm.set_ylabel("output common mode, mV")
    ax_cm.legend()
    ax_dm.set_ylabel("differential output, mV")
    ax_dm.set_ylim(-20, 20)
    ax_dm.set_xlabel("time, ms (en rises at 0.1 ms; dotted: ready)")
    for ax in (ax_cm, ax_dm):
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(dest, "wake.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv)
