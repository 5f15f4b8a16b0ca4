#!/usr/bin/env python3
# ============================================================================
# plot_bw.py             Response of both ranges, from the bw_curve runs
# ============================================================================
"""Response from the source EMF to each discriminator input, both ranges."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datafiles import curve_arguments, read_table, save_curve  # noqa: E402

ROUTES = [f"five{route}" for route in range(5)]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def relative(values):
    """dB relative to the first point, as the bench takes its -3 dB level."""
    return [value - values[0] for value in values]


def main(argv=None):
    args = curve_arguments(__doc__, "bw_curve's folder, holding CORNER/bw_curves.txt", argv)

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    for corner in args.corners.split(","):
        table = read_table(os.path.join(args.folder, corner, "bw_curves.txt"), ROUTES + ["one0"])
        frequency = [value / 1e6 for value in table["frequency"]]
        colour = COLOURS.get(corner, "tab:purple")
        axes.semilogx(frequency, relative(table["one0"]), color=colour, linewidth=1.4,
                      label=f"{corner}, one-to-one")
        for number, route in enumerate(ROUTES):
            axes.semilogx(frequency, relative(table[route]), color=colour, linewidth=0.8,
                          linestyle="--", label=f"{corner}, five-way, routes 0-4" if number == 0 else None)
    axes.axhline(-3, color="gray", linewidth=0.6)
    for limit in (300, 600):
        axes.axvline(limit, color="gray", linewidth=0.6, linestyle=":",
                     label="limits, 300 and 600 MHz" if limit == 300 else None)
    axes.set_xlim(1, 2e4)
    axes.set_ylim(-12, 3)
    axes.set_xlabel("frequency, MHz")
    axes.set_ylabel("response re 1 MHz, dB")
    save_curve(figure, axes, args, "lower left")


if __name__ == "__main__":
    main()
