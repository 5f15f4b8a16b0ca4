#!/usr/bin/env python3
# ============================================================================
# plot_waves.py          Waveforms of a whole-circuit run, to a PNG
# ============================================================================
"""Plot the source EMF with the five thresholds, and out0..out4, from the
edges.txt that main5, main1 and quiet write."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import edges  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--start", type=float, default=0.0, help="ns")
    parser.add_argument("--stop", type=float, default=float("inf"), help="ns")
    args = parser.parse_args(argv)
    rows = [row for row in edges.read(args.file) if args.start <= row[0] * 1e9 <= args.stop]
    if not rows:
        raise SystemExit(f"plot_waves: no row from {args.start:g} to {args.stop:g} ns in {args.file}")
    time = [row[0] * 1e9 for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    top.plot(time, [row[1] for row in rows], color="black", label="source EMF")
    for channel in range(edges.CHANNELS):
        top.plot(time, [row[3 + 2 * channel] for row in rows], linestyle="--", linewidth=0.8, label=f"thr{channel}")
        bottom.plot(time, [row[4 + 2 * channel] + 1.5 * channel for row in rows], label=f"out{channel}")
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=3, loc="lower right")
    bottom.set_ylabel("out_k + 1.5 k V")
    bottom.set_xlabel("time (ns)")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
