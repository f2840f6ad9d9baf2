#!/usr/bin/env python3
"""Datasheet plots from the osc and loop bench runs: tuning curves and the settling transient."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_bands(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} has no bands")
    columns = [name for name in rows[0] if name.startswith("f_") and name.endswith("_ghz")]
    fractions = [float(name[2:-4]) for name in columns]
    bands = []
    for row in rows:
        points = [(fraction, float(row[name])) for fraction, name in zip(fractions, columns) if row[name]]
        bands.append((int(row["band"]), points))
    return bands


def tuning(osc_runs, out):
    runs = sorted(Path(osc_runs).glob("tt*/osc_bands.csv"))
    if not runs:
        raise SystemExit(f"plots: no osc_bands.csv under {osc_runs}")
    figure, axes = plt.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.6), sharey=True, squeeze=False)
    for axis, path in zip(axes[0], runs):
        for band, points in read_bands(path):
            window = [(fraction, frequency) for fraction, frequency in points if fraction <= 0.75]
            x, y = zip(*window)
            axis.plot(x, y, color=plt.cm.viridis(band / 31), linewidth=0.9)
        axis.axhspan(5.0, 8.0, color="0.9", zorder=0)
        axis.set_title(path.parent.name.replace("_", " "), fontsize=9)
        axis.set_xlabel("vctrl / vdd")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle("Ring tuning, bands 0 to 31, schematic (osc bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def crossings(time, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def settling_segments(loop_run):
    """The settling run's segments end to end: each restarts at t = 0 from the state the last one ended in."""
    paths = sorted(Path(loop_run).glob("settle*.dat"), key=lambda path: int(path.stem[len("settle"):]))
    if not paths:
        raise SystemExit(f"plots: no settle*.dat under {loop_run}")
    pieces, start = [], 0.0
    for path in paths:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != len(names):
            raise SystemExit(f"plots: {path} is garbled")
        data[:, 0] += start
        start = data[-1, 0]
        pieces.append(data)
    data = np.vstack(pieces)
    return {name: data[:, index] for index, name in enumerate(names)}


def lock(loop_run, out):
    column = settling_segments(loop_run)
    time = column["time"]
    level = 0.5 * column["v(fb_out)"].max()
    ref = crossings(time, column["v(ref_pfd)"], level)
    fb = crossings(time, column["v(fb_out)"], level)
    pairs = [(r, fb[np.argmin(abs(fb - r))] - r) for r in ref]
    pairs = [(r, offset) for r, offset in pairs if abs(offset) < 2e-9]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot([r * 1e9 for r, _ in pairs], [offset * 1e12 for _, offset in pairs], ".-", markersize=3)
    upper.axhline(0, color="0.5", linewidth=0.6)
    upper.set_ylabel("fb - ref at PFD (ps)")
    upper.grid(alpha=0.3)
    vctrl = column["v(vctrl)"]
    means = [np.trapezoid(vctrl[(time >= a) & (time <= b)], time[(time >= a) & (time <= b)]) / (b - a)
             for a, b in zip(ref[:-1], ref[1:])]
    lower.plot(ref[:-1] * 1e9, means, ".-", markersize=3)
    lower.set_ylabel("vctrl, period mean (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    figure.suptitle("Settling of a 300 ps error at 8 GHz (N = 32), tt: fitted oscillator and divider,\n"
                    "transistor PFD, pump, filter and bias (loop bench settling run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py OSC_RUNS LOOP_RUN OUT_DIR")
    osc_runs, loop_run, out = sys.argv[1:]
    tuning(osc_runs, Path(out) / "tuning.png")
    lock(loop_run, Path(out) / "lock.png")


if __name__ == "__main__":
    main()
