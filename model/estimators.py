# ============================================================================
# estimators.py          Peak time and charge from times over threshold
# ============================================================================
"""Estimators of Multi-time-over-threshold technique for photomultiplier
signal processing: description and characterization of the SCOTT ASIC,
section 4.3: the peak time from the time over one threshold (equation 3)
and the charge from the Q+ and Q- sums (equations 5 to 7)."""

import numpy as np

from .pulse import RISE

TOP_WIDTH = 10e-9       # s over the top threshold beyond which c_Q follows it


def peak_time(t1, t2, rise=RISE):
    """Equation 3: peak time from the crossings t1 < t2 of one threshold.

    With X = (t2 - t1)/t_R the peak lies t_R (1 - X/(e^X - 1)) after t1."""
    x = (np.asarray(t2, dtype=float) - np.asarray(t1, dtype=float)) / rise
    if np.any(x < 0):
        raise ValueError("peak_time: t2 before t1")
    factor = np.where(x > 1e-9, x / np.expm1(np.maximum(x, 1e-9)), 1 - x / 2)
    return t1 + rise * (1 - factor)


def highest(levels, peak, margin=5e-3):
    """Index of the highest level that the peak passes by at least margin, or None."""
    passed = [i for i, level in enumerate(levels) if peak - level >= margin]
    return passed[-1] if passed else None


def sums(levels, widths):
    """Equations 6 and 7: Q- and Q+ from the levels (rising) and their widths.

    The thresholds are indexed from 0, the lowest, as in equation 6, whose
    a_0 dt_0 is the lowest threshold times its own width: the rectangle
    between the baseline and a_0.  N is the highest threshold reached (width
    above zero).  Below the top threshold the last term of Q+ takes the next
    level, a_(N+1) dt_N; when the top one is reached (the printed N = N_k) it
    is a_top dt_top."""
    levels = list(levels)
    widths = [w if w is not None and np.isfinite(w) and w > 0 else 0.0 for w in widths]
    if len(levels) != len(widths) or any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("sums: levels must rise, one width each")
    reached = [i for i, w in enumerate(widths) if w > 0]
    if not reached:
        return 0.0, 0.0
    top = reached[-1]
    if reached != list(range(top + 1)):
        raise ValueError("sums: a lower threshold has no width under a higher one")
    minus = levels[0] * widths[0] + sum((levels[i] - levels[i - 1]) * widths[i] for i in range(1, top + 1))
    plus = sum(levels[i] * widths[i - 1] for i in range(1, top + 1))
    plus += levels[top + 1] * widths[top] if top + 1 < len(levels) else levels[top] * widths[top]
    return minus, plus


class ChargeEstimator:
    """Equation 5: Q = c_Q (Q+ + Q-), c_Q constant while the time over the
    top threshold is under 10 ns and a line in that time beyond.

    Both are fitted by least squares in the relative error, Q / Q_true - 1,
    which is what the paper's Fig. 13 gives; a fit in Q itself would let the
    largest pulses of a set set c_Q."""

    def __init__(self, levels):
        self.levels = list(levels)
        self.constant = None
        self.line = None

    def calibrate(self, widths_list, charges):
        short, long_ = [], []
        for widths, q in zip(widths_list, charges):
            if not q > 0:
                raise ValueError("calibrate: a true charge must be positive")
            minus, plus = sums(self.levels, widths)
            if minus + plus <= 0:
                continue
            top = widths[-1] or 0.0
            (long_ if top >= TOP_WIDTH else short).append((minus + plus, q, top))
        if not short:
            raise ValueError("calibrate: no pulse under the top threshold's 10 ns")
        # c s / q = 1 for each pulse, least squares
        r = np.array([s / q for s, q, _ in short])
        self.constant = float(np.sum(r) / np.sum(r * r))
        if len(long_) >= 2:
            r = np.array([s / q for s, q, _ in long_])
            top = np.array([x[2] for x in long_])
            # (c1 + c2 top) s / q = 1, least squares in c1, c2
            design = np.column_stack([r, r * top])
            self.line = tuple(float(c) for c in np.linalg.lstsq(design, np.ones(len(r)), rcond=None)[0])
        return self

    def __call__(self, widths):
        if self.constant is None:
            raise ValueError("charge estimator used before calibration")
        minus, plus = sums(self.levels, widths)
        top = widths[-1] or 0.0
        if top >= TOP_WIDTH:
            if self.line is None:
                raise ValueError("charge estimator: top width past 10 ns, but no line was calibrated")
            return (self.line[0] + self.line[1] * top) * (minus + plus)
        return self.constant * (minus + plus)
