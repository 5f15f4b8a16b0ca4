#!/usr/bin/env python3
# ============================================================================
# plot_offset.py         Offset histogram of the trip bench's samples
# ============================================================================
"""Histogram of offset_mv and offset_ch0..4 over trip's mismatch samples."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datafiles import read_figure  # noqa: E402

CHANNELS = 5


def collect(folder, samples, corner="tt"):
    """Route 0's offset and every channel's, in mV, with the samples that gave none."""
    route0, channels, empty = [], [], []
    for sample in range(1, samples + 1):
        log = os.path.join(folder, f"{corner}_sample_{sample}", "run.log")
        value = read_figure(log, "offset_mv", stopped_ok=True)
        if value is None:
            empty.append(sample)
            continue
        route0.append(value)
        for channel in range(CHANNELS):
            each = read_figure(log, f"offset_ch{channel}", stopped_ok=True)
            if each is not None:
                channels.append(each)
    return route0, channels, empty


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise SystemExit("plot_offset: a spread needs two values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the trip bench's folder, holding tt_sample_N/run.log")
    parser.add_argument("png")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    route0, channels, empty = collect(args.folder, args.samples)
    if not route0:
        raise SystemExit(f"plot_offset: no sample of {args.folder} gave an offset")

    # bins of 0.5 mV, symmetric about zero
    reach = max(abs(value) for value in channels + route0)
    edges = [0.5 * step for step in range(-int(reach / 0.5) - 1, int(reach / 0.5) + 2)]
    figure, axes = plt.subplots(figsize=(6.0, 3.0), dpi=90)
    axes.hist(channels, bins=edges, histtype="step", color="gray",
              label=f"channels 0-4 ({len(channels)} values)")
    axes.hist(route0, bins=edges, color="tab:blue", alpha=0.8,
              label=f"route 0, the row's figure ({len(route0)} samples)")
    axes.set_xlabel("input offset at the source EMF, mV")
    axes.set_ylabel("count")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)

    print(f"samples {args.samples}, with an offset {len(route0)}, without {len(empty)}: "
          f"{' '.join(str(sample) for sample in empty) or 'none'}")
    print(f"route 0 from {min(route0):.3f} to {max(route0):.3f} mV")
    for name, values in (("route 0", route0), ("channels 0-4", channels)):
        mean, sigma = spread(values)
        print(f"{name}: {len(values)} values, mean {mean:.3f} mV, sample sigma {sigma:.3f} mV")


if __name__ == "__main__":
    main()
