# ============================================================================
# datafiles.py           Readers of wrdata tables and run logs
# ============================================================================
"""Readers shared by the datasheet's plot scripts."""

import argparse
import math
import re


class DataError(SystemExit):
    pass


def read_table(path, names):
    """Columns NAMES of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise DataError(f"{path}: a header and at least one row are needed")

    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")

    columns = {name: [] for name in header}
    for number, words in enumerate(rows, 2):
        if len(words) != len(header):
            raise DataError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {word!r}")
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: {word} under {name}")
            columns[name].append(value)
    return {name: columns[name] for name in [header[0]] + list(names)}


STOPPED = ("simulation(s) aborted", "timestep too small")


def read_figure(path, name, stopped_ok=False):
    """The number printed as 'NAME = number' in a run log, or None where the run gave none.

    ngspice echoes an empty value where a figure was never computed (a run with
    no operating point), which is a run without a figure, not a garbled log.
    With stopped_ok, a log that lacks the line but says that ngspice stopped
    the analysis is also a run without a figure.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}")
    found = re.findall(rf"(?m)^{re.escape(name)} = ?(.*?)\s*$", text)
    if not found and stopped_ok and any(mark in text.lower() for mark in STOPPED):
        return None
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} lines '{name} = ...', one needed")
    if found[0] == "":
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise DataError(f"{path}: {name} = {found[0]!r} is not a number")
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} = {found[0]}")
    return value


def curve_arguments(description, folder_help, argv=None):
    """Arguments of the spectrum plots: run folder, PNG, corners and title."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help=folder_help)
    parser.add_argument("png")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--title", default="")
    return parser.parse_args(argv)


def save_curve(figure, axes, args, legend_at="best"):
    """Grid, legend and title on the axes, then the figure to args.png."""
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc=legend_at)
    if args.title:
        axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
