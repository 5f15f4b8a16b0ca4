#!/usr/bin/env python3
# ============================================================================
# plot_delay.py          Delay against overdrive, from delay_sweep
# ============================================================================
"""Delay from the source EMF crossing the threshold to out_k crossing vddl/2."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
from datafiles import DataError, read_table  # noqa: E402
from edges import crossings  # noqa: E402

CHANNELS = 5
OUTPUTS = [f"o{channel}" for channel in range(CHANNELS)]


def steps(table, start, window):
    """Each crossing of the EMF through thr after start: (time, falling, overdrive in mV).

    A step's window ends at the next crossing or after window seconds, and its
    overdrive is the EMF's distance from thr halfway through it, where the
    source has settled and has not yet moved on.
    """
    time = table["time"]
    difference = [emf - thr for emf, thr in zip(table["emf"], table["thr"])]
    rises, falls = crossings(time, difference, 0.0)
    found = sorted([(at, False) for at in rises] + [(at, True) for at in falls])
    found = [(at, falling) for at, falling in found if at >= start]
    result = []
    for index, (at, falling) in enumerate(found):
        end = at + window
        if index + 1 < len(found):
            end = min(end, found[index + 1][0])
        middle = max(number for number, moment in enumerate(time) if moment <= (at + end) / 2)
        overdrive = abs(difference[middle]) * 1e3
        result.append((at, end, falling, overdrive))
    return result


def delays(table, start, window):
    """{(channel, falling input): [(overdrive mV, delay ps)]}; out_k rises as the input falls."""
    time = table["time"]
    half = table["vddl"][0] / 2
    switching = [crossings(time, table[name], half) for name in OUTPUTS]
    found = {}
    for at, end, falling, overdrive in steps(table, start, window):
        for channel, (every_rise, every_fall) in enumerate(switching):
            rises = [moment for moment in every_rise if at <= moment <= end]
            falls = [moment for moment in every_fall if at <= moment <= end]
            due, other = (rises, falls) if falling else (falls, rises)
            if len(due) != 1 or other:
                raise DataError(f"delay: out{channel} gives {len(rises)} rises and {len(falls)} "
                                f"falls after the EMF {'falls' if falling else 'rises'} at "
                                f"{at * 1e9:.2f} ns, one {'rise' if falling else 'fall'} due")
            found.setdefault((channel, falling), []).append((overdrive, (due[0] - at) * 1e12))
    if not found:
        raise DataError("delay: the EMF never crosses the threshold")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="delay_sweep.txt")
    parser.add_argument("png")
    parser.add_argument("--start", type=float, default=10e-9, help="s; the start's own crossing is left out")
    parser.add_argument("--window", type=float, default=20e-9, help="s")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    table = read_table(args.file, ["emf", "thr", "vddl"] + OUTPUTS)
    found = delays(table, args.start, args.window)

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    for (channel, falling), points in sorted(found.items()):
        points.sort()
        colour = "tab:blue" if falling else "tab:red"
        label = None
        if channel == 0:
            label = "input falls, out_k rises" if falling else "input rises, out_k falls"
        axes.semilogx([point[0] for point in points], [point[1] for point in points], color=colour,
                      marker="o", markersize=3, linewidth=0.8, label=label)
    overdrives = sorted({round(point[0], 1) for points in found.values() for point in points})
    axes.set_xticks(overdrives)
    axes.set_xticklabels([f"{value:g}" for value in overdrives])
    axes.minorticks_off()
    axes.set_xlabel("overdrive at the source EMF, mV")
    axes.set_ylabel("delay from the source EMF, ps")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, title="channels 0-4, route 0 the fastest", title_fontsize=8)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)

    for (channel, falling), points in sorted(found.items()):
        text = "  ".join(f"{overdrive:5.1f} mV {delay:6.0f} ps" for overdrive, delay in sorted(points))
        print(f"out{channel} {'rise' if falling else 'fall'}: {text}")


if __name__ == "__main__":
    main()
