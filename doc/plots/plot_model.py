#!/usr/bin/env python3
# ============================================================================
# plot_model.py          Model's time over threshold and charge error
# ============================================================================
"""Time over each threshold and error of the Q+/Q- charge estimate against
pulse amplitude, from the model with the parameters that the model bench
characterised at one corner (its params.json)."""

import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", ".."))
from datafiles import DataError  # noqa: E402
from model import pulse, records  # noqa: E402

NAMES = ("1/3", "2/3", "1", "3", "8")


def load(path):
    """Corner and discriminators of a params.json; a missing or garbled file fails."""
    try:
        corner, discs = records.load(path)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: not the model bench's parameters ({error!r})")
    if len(discs) != len(pulse.THRESHOLDS_PE):
        raise DataError(f"{path}: {len(discs)} channels, {len(pulse.THRESHOLDS_PE)} needed")
    return corner, discs


def widths(discs, amplitudes):
    """Noiseless time over threshold k on channel k, s; nan where not crossed."""
    table = np.array([records.widths(discs, pe) for pe in amplitudes], dtype=float)
    table[table <= 0] = np.nan
    return table


def charge_error(discs, amplitudes, count):
    """Mean and RMS of estimate / true charge - 1 over count noisy pulses."""
    _, rows = records.charge_record(discs, amplitudes, count)
    mean = np.array([np.nan if row[1] is None else row[1] - 1 for row in rows])
    rms = np.array([np.nan if row[2] is None else row[2] for row in rows])
    return mean, rms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json of a model bench run")
    parser.add_argument("png")
    parser.add_argument("--points", type=int, default=25, help="amplitudes from 0.5 to 60 pe")
    parser.add_argument("--pulses", type=int, default=100, help="noisy pulses an amplitude")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if args.points < 2 or args.pulses < 2:
        raise DataError("plot_model: at least 2 amplitudes and 2 pulses")

    _, discs = load(args.params)
    amplitudes = np.geomspace(0.5, 60, args.points)
    tot = widths(discs, amplitudes)
    mean, rms = charge_error(discs, amplitudes, args.pulses)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.2), dpi=90, sharex=True)
    for k, name in enumerate(NAMES):
        top.semilogx(amplitudes, tot[:, k] * 1e9, marker="o", markersize=2, linewidth=0.8,
                     label=f"{name} pe")
    top.set_ylabel("time over threshold, ns")
    top.grid(alpha=0.3, which="both")
    top.legend(fontsize=7, title="threshold", title_fontsize=7)
    bottom.semilogx(amplitudes, mean * 100, color="tab:blue", marker="o", markersize=2, linewidth=0.8,
                    label="mean")
    bottom.fill_between(amplitudes, (mean - rms) * 100, (mean + rms) * 100, color="tab:blue", alpha=0.25,
                        label="mean +- RMS")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_xlabel("pulse amplitude, pe")
    bottom.set_ylabel("charge error, %")
    bottom.grid(alpha=0.3, which="both")
    bottom.legend(fontsize=7)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)

    for pe, row, m, r in zip(amplitudes, tot, mean, rms):
        text = " ".join(f"{w * 1e9:6.2f}" for w in row)
        print(f"{pe:6.2f} pe  tot ns {text}  charge {m * 100:+6.1f} % rms {r * 100:4.1f} %")


if __name__ == "__main__":
    main()
