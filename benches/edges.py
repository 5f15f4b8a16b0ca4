#!/usr/bin/env python3
# ============================================================================
# edges.py               Edge errors of the discriminator outputs
# ============================================================================
"""Count missed and extra edges on out0..out4 against the source EMF."""

import argparse
import math
import os
import sys

CHANNELS = 5
MARGIN = 5e-3       # past the threshold by this, one edge pair is due
DETECT = 1e-3       # a pulse starts this far below the baseline
TAIL = 40e-9        # window past the pulse's end
LATE = 5e-9         # each edge within this of the EMF's crossing


def read(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SystemExit(f"edges: {path}:{number}: not a number in {line.strip()!r}")
            if any(math.isnan(value) for value in values):
                raise SystemExit(f"edges: {path}:{number}: nan")
            rows.append(values)
    width = 2 * (2 + 2 * CHANNELS)
    if not rows or any(len(row) != width for row in rows):
        raise SystemExit(f"edges: {path} must hold {width} columns in every row, and at least one row")
    # time, emf, vddl, then thr_k and out_k, with wrdata's time before every vector
    return [[row[0]] + row[1::2] for row in rows]


def after(rows, start, stop=math.inf):
    """The rows from start to stop; the baseline and vddl are read at the first of them."""
    if stop <= start:
        raise SystemExit(f"edges: stop {stop * 1e9:g} ns is not after start {start * 1e9:g} ns")
    kept = [row for row in rows if start <= row[0] <= stop]
    if not kept:
        raise SystemExit(f"edges: no row from {start * 1e9:g} to {stop * 1e9:g} ns")
    if rows[-1][0] < stop < math.inf:
        raise SystemExit(f"edges: the run ends at {rows[-1][0] * 1e9:g} ns, before stop {stop * 1e9:g} ns")
    return kept


def crossings(times, values, level):
    """Times of upward and downward crossings of level."""
    rises, falls = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            (rises if after >= 0 else falls).append(time)
    return rises, falls


def windows(times, emf):
    baseline = emf[0]
    found, start = [], None
    for time, value in zip(times, emf):
        low = baseline - value > DETECT
        if low and start is None:
            start, peak = time, value
        if start is not None:
            peak = min(peak, value)
            if not low:
                found.append((start, time + TAIL, baseline - peak, time))
                start = None
    if start is not None:
        found.append((start, times[-1], baseline - peak, times[-1]))
    return baseline, found


def timing(times, emf, level, start, end, rise, fall):
    """What is wrong with one pulse's rise and fall against the EMF's crossings of level."""
    falls, backs = crossings(times, [level - value for value in emf], 0.0)
    # the window opens at the first sample past 1 mV, so the crossing may lie just before it
    down = [t for t in falls if start - LATE <= t <= end]
    back = [t for t in backs if down and down[0] < t <= end]
    if not down or not back:
        return ["the EMF does not cross the threshold and back inside the window"]
    wrong = []
    if not down[0] <= rise <= down[0] + LATE:
        wrong.append(f"rise at {rise * 1e9:.2f} ns, not within {LATE * 1e9:.0f} ns after the EMF falls through the threshold at {down[0] * 1e9:.2f} ns")
    if not (back[0] <= fall <= back[0] + LATE and fall > rise):
        wrong.append(f"fall at {fall * 1e9:.2f} ns, not within {LATE * 1e9:.0f} ns after the EMF rises back at {back[0] * 1e9:.2f} ns")
    return wrong


def count(rows, active):
    times = [row[0] for row in rows]
    emf = [row[1] for row in rows]
    vddl = rows[0][2]
    baseline, pulses = windows(times, emf)
    errors, report = 0, []
    for channel in range(CHANNELS):
        threshold = [row[3 + 2 * channel] for row in rows]
        out = [row[4 + 2 * channel] for row in rows]
        rises, falls = crossings(times, out, vddl / 2)
        used = set()
        for start, end, depth, stop in pulses:
            level = threshold[min(range(len(times)), key=lambda i: abs(times[i] - (start + stop) / 2))]
            needed = baseline - level
            inside_r = [t for t in rises if start <= t <= end]
            inside_f = [t for t in falls if start <= t <= end]
            used.update(inside_r + inside_f)
            if channel not in active or depth < needed:
                want = 0
            elif depth >= needed + MARGIN:
                want = 1
            else:
                continue            # too close to the threshold to judge
            missed = abs(len(inside_r) - want) + abs(len(inside_f) - want)
            report.append(f"ch{channel} pulse {depth * 1e3:.1f} mV at {start * 1e9:.1f} ns, threshold {needed * 1e3:.1f} mV: "
                          f"{len(inside_r)} rising, {len(inside_f)} falling, {want} of each expected")
            if want and not missed:
                late = timing(times, emf, level, start, end, inside_r[0], inside_f[0])
                missed += len(late)
                report += [f"ch{channel} pulse at {start * 1e9:.1f} ns: {line}" for line in late]
            errors += missed
        # any edge outside every window is an error
        stray = [t for t in rises + falls if t not in used]
        errors += len(stray)
        if stray:
            report.append(f"ch{channel}: {len(stray)} edges outside every pulse, first at {stray[0] * 1e9:.2f} ns")
    return errors, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "edges.txt"))
    parser.add_argument("--channels", default="0,1,2,3,4", help="channels whose range is on")
    parser.add_argument("--name", default="edge_errors")
    parser.add_argument("--start", type=float, default=0.0, help="seconds: rows before it (the power-up) are left out")
    parser.add_argument("--stop", type=float, default=math.inf, help="seconds: rows after it are left out")
    args = parser.parse_args(argv)
    if not os.path.exists(args.file):
        raise SystemExit(f"edges: {args.file} is missing")
    active = {int(word) for word in args.channels.split(",")}
    errors, report = count(after(read(args.file), args.start, args.stop), active)
    for line in report:
        print(f"* {line}")
    print(f"{args.name} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
