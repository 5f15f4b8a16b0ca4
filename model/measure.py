# ============================================================================
# measure.py             Readers of ngspice output and edge measures
# ============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the vectors after the scale; a complex vector holds two
    columns (real, imaginary) and is asked for as (name, True)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no header and two rows of data")
    header, rows = lines[0], lines[1:]
    spec = [(n, False) if isinstance(n, str) else n for n in names]
    width = 1 + sum(2 if cplx else 1 for _, cplx in spec)
    if len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} columns, {width} expected")
    column = 1
    for name, cplx in spec:
        count = 2 if cplx else 1
        if any(word.lower() != name.lower() for word in header[column:column + count]):
            raise MeasureError(f"{path}: column {column} is {header[column]}, not {name}")
        column += count
    data = []
    for number, words in enumerate(rows, 2):
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, {width} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        data.append(values)
    data = np.array(data)
    out = {"scale": data[:, 0]}
    column = 1
    for name, cplx in spec:
        if cplx:
            out[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            out[name] = data[:, column]
            column += 1
    if np.any(np.diff(out["scale"]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return out


def crossing(t, v, level, direction, window):
    """The one crossing of level in the given direction (+1 up, -1 down)
    inside window; any other count is an error."""
    t = np.asarray(t)
    v = np.asarray(v) - level
    before, after = v[:-1], v[1:]
    if direction > 0:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before >= 0) & (after < 0))[0]
    times = [t[i] + (t[i + 1] - t[i]) * before[i] / (before[i] - after[i]) for i in hits]
    inside = [x for x in times if window[0] <= x < window[1]]
    if len(inside) != 1:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{len(inside)} {kind} crossings of {level:.4g} in {window[0]:.4g} to {window[1]:.4g} s")
    return inside[0]


def any_crossings(t, v, level, window):
    """Number of crossings of level, either way, inside window."""
    t = np.asarray(t)
    v = np.asarray(v) - level
    sign = v >= 0
    changes = np.nonzero(sign[1:] != sign[:-1])[0]
    return int(sum(1 for i in changes if window[0] <= t[i + 1] < window[1]))


def worst(values):
    """Largest absolute value, seeded from the first; None anywhere fails."""
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError("worst: a value is missing")
    result = abs(values[0])
    for value in values[1:]:
        if abs(value) > result:
            result = abs(value)
    return result
