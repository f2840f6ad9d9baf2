#!/usr/bin/env python3
"""Plot the output stage through a ratio change, a bypass switch and a droop from an output bench run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# run file, event, window before and after the event in ns, traces (column, label)
PANELS = (
    ("output_demo", "div 1 to 2", 0.4, 1.6, (("v(clk)", "in"), ("v(div0)", "div0"), ("v(out)", "out"))),
    ("output_demo", "droop set at div 2", 0.4, 2.4, (("v(clk)", "in"), ("v(droop)", "droop"), ("v(out)", "out"))),
    ("output_demo", "bypass on", 1.0, 15.0, (("v(ref)", "ref"), ("v(sel)", "sel"), ("v(out)", "out"))),
)


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return dict(zip(names, data.T))


def read_events(path):
    events = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}:{number}: too few fields")
        events.setdefault((fields[0], fields[1]), float(fields[2]))
    return events


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the bench's run folder (spec/output/CORNER)")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    events = read_events(args.run / "events.tsv")
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(6.4, 5.4), dpi=80)
    for axis, (run, event, before, after, traces) in zip(axes, PANELS):
        if (run, event) not in events:
            raise ValueError(f"{args.run}: no event '{event}' in run {run}")
        wave = read_wrdata(args.run / f"{run}.dat")
        start = events[(run, event)] - before * 1e-9
        stop = events[(run, event)] + after * 1e-9
        keep = (wave["time"] >= start) & (wave["time"] <= stop)
        time_ns = wave["time"][keep] * 1e9
        for offset, (column, label) in enumerate(reversed(traces)):
            axis.plot(time_ns, wave[column][keep] + 0.9 * offset, linewidth=0.8, label=label)
            axis.text(time_ns[0], 0.9 * offset + 0.35, label + " ", ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_title(event, fontsize=9)
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"output_plot: {error}")
