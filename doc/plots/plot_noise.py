#!/usr/bin/env python3
# ============================================================================
# plot_noise.py          Input-referred noise density, from noise_curve
# ============================================================================
"""Input-referred noise density of channels 0 and 4, five-way."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datafiles import DataError, curve_arguments, read_table, save_curve  # noqa: E402

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
REFERRED_AT = 1e6     # the noise row divides by the gain here


def referred(table):
    """Output density over the gain at 1 MHz, as the noise row refers it, in V/rtHz."""
    frequency = table["frequency"]
    near = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / REFERRED_AT)))
    if abs(math.log10(frequency[near] / REFERRED_AT)) > 0.05:
        raise DataError(f"noise: no point within 12 % of {REFERRED_AT:g} Hz")
    gain = table["onoise_spectrum"][near] / table["inoise_spectrum"][near]
    return [value / gain for value in table["onoise_spectrum"]], gain


def total(frequency, density):
    """Root of the integral of density squared, trapezoidal, in V."""
    power = 0.0
    for index in range(1, len(frequency)):
        step = frequency[index] - frequency[index - 1]
        if step <= 0:
            raise DataError("noise: frequencies must rise")
        power += 0.5 * (density[index] ** 2 + density[index - 1] ** 2) * step
    return math.sqrt(power)


def main(argv=None):
    args = curve_arguments(__doc__, "noise_curve's folder, holding CORNER/noise_chN.txt", argv)

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    for corner in args.corners.split(","):
        colour = COLOURS.get(corner, "tab:purple")
        for channel, style in ((0, "-"), (4, "--")):
            path = os.path.join(args.folder, corner, f"noise_ch{channel}.txt")
            table = read_table(path, ["inoise_spectrum", "onoise_spectrum"])
            density, gain = referred(table)
            print(f"{corner} ch{channel}: gain {gain:.2f} at 1 MHz, "
                  f"{1e6 * total(table['frequency'], density):.1f} uV rms over the file's span")
            axes.semilogx(table["frequency"], [1e9 * value for value in density], color=colour,
                        linestyle=style, linewidth=1.0, label=f"{corner}, channel {channel}")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("noise at the source EMF, nV/rtHz")
    save_curve(figure, axes, args)


if __name__ == "__main__":
    main()
