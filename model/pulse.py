# ============================================================================
# pulse.py               PMT pulse shape and its threshold crossings
# ============================================================================
"""a(t) = -A (t - t0)^2 exp(-(t - t0)/tau), 1 pe = 40 mV of EMF at the peak."""

import numpy as np
from scipy.special import lambertw

PE       = 0.040            # V of EMF at the peak, one photo-electron
TAU      = 2e-9             # s, decay of the pulse
RISE     = 2 * TAU          # s, t_R: from t0 to the peak
BASELINE = 1.8              # V
SOURCE   = 50.0             # ohm
THRESHOLDS_PE = (1 / 3, 2 / 3, 1, 3, 8)


def amplitude(t, t0, pe):
    """Pulse magnitude (positive) at t; zero before t0."""
    x = np.clip((np.asarray(t, dtype=float) - t0) / RISE, 0, None)
    return pe * PE * x * x * np.exp(2 * (1 - x))


def emf(t, t0, pe):
    """Source EMF: the baseline less the pulse."""
    return BASELINE - amplitude(t, t0, pe)


def charge(pe):
    """Integral of the pulse over all time, V s (divide by SOURCE for C)."""
    # A * 2 * tau^3 with A = PE e^2 / (4 tau^2)
    return pe * PE * np.e ** 2 * TAU / 2


def crossings(pe, level):
    """Times after t0 at which a pe pulse crosses a level (positive V), or None."""
    ratio = level / (pe * PE)
    if ratio >= 1:
        return None
    # u e^(1-u) = sqrt(ratio), u = t / RISE, on both branches of W
    z = -np.sqrt(ratio) / np.e
    early = -lambertw(z, 0).real
    late = -lambertw(z, -1).real
    return early * RISE, late * RISE
