# ============================================================================
# simulate.py            Pulse sets through the model
# ============================================================================

import numpy as np

from . import pulse
from .discriminator import width
from .estimators import highest, peak_time

STEP   = 5e-12              # s
RECORD = 40e-9              # s, one pulse's record
START  = 5e-9               # s, t0 within the record


def levels(base=pulse.BASELINE):
    """Threshold EMFs, lowest magnitude first."""
    return [base - n * pulse.PE for n in pulse.THRESHOLDS_PE]


def pulse_width(disc, pe, threshold, t0=START, stop=RECORD, step=STEP):
    """Noiseless time over threshold at the output, or None."""
    t = np.arange(0, stop, step)
    edges = disc.edges(pulse.emf(t, t0, pe), step, threshold)
    return width(edges, (t0, t0 + 6e-9), (t0 + 6e-9, stop))


def peak_set(disc, pe, count, seed, step=STEP):
    """Peak-time errors of count noisy pulses of pe, from the highest
    threshold that the noiseless pulse passes by 5 mV; also the misses."""
    magnitudes = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    index = highest(magnitudes, pe * pulse.PE)
    if index is None:
        raise ValueError(f"peak_set: a {pe} pe pulse passes no threshold by 5 mV")
    threshold = pulse.BASELINE - magnitudes[index]
    rng = np.random.default_rng(seed)
    samples = int(round(RECORD / step))
    t = np.arange(samples) * step
    errors, misses = [], 0
    for _ in range(count):
        t0 = START + rng.uniform(0, 1e-9)
        noise = disc.noise(samples, step, rng)
        edges = disc.edges(pulse.emf(t, t0, pe), step, threshold, noise)
        rises = [e for e, s in edges if s > 0 and e > t0]
        falls = [e for e, s in edges if s < 0 and rises and e > rises[0]]
        if not rises or not falls:
            misses += 1
            continue
        errors.append(peak_time(rises[0], falls[0]) - (t0 + pulse.RISE))
    return np.array(errors), misses, index
