# ============================================================================
# simulate.py            Pulse sets through the model
# ============================================================================

import numpy as np

from . import noise as noise_mod
from . import pulse
from .discriminator import comparator, width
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


def peak_set(disc, pe, count, seed, step=STEP, batch=250):
    """Peak-time errors of count noisy pulses of pe, from the highest
    threshold that the noiseless pulse passes by 5 mV; also the misses.

    Each pulse draws its start and then its noise from one seeded stream;
    the records are filtered batch at a time, as rows of one array."""
    magnitudes = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    index = highest(magnitudes, pe * pulse.PE)
    if index is None:
        raise ValueError(f"peak_set: a {pe} pe pulse passes no threshold by 5 mV")
    threshold = pulse.BASELINE - magnitudes[index]
    rng = np.random.default_rng(seed)
    samples = int(round(RECORD / step))
    t = np.arange(samples) * step
    shaper = noise_mod.Shaper(disc.noise_freq, disc.noise_asd, step, samples)
    errors, misses = [], 0
    for first in range(0, count, batch):
        starts, draws = [], []
        for _ in range(min(batch, count - first)):
            starts.append(START + rng.uniform(0, 1e-9))
            draws.append(shaper.draw(rng))
        starts = np.array(starts)
        noise = shaper.samples(*(np.array(part) for part in zip(*draws)))
        g = disc.output(pulse.emf(t[None, :], starts[:, None], pe), step, threshold, noise)
        for row, t0 in zip(g, starts):
            edges = comparator(row, step, disc.trip_on, disc.trip_off, disc.delay_rise, disc.delay_fall)
            rises = [e for e, s in edges if s > 0 and e > t0]
            falls = [e for e, s in edges if s < 0 and rises and e > rises[0]]
            if not rises or not falls:
                misses += 1
                continue
            errors.append(peak_time(rises[0], falls[0]) - (t0 + pulse.RISE))
    return np.array(errors), misses, index
