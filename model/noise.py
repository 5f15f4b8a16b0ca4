# ============================================================================
# noise.py               Seeded Gaussian noise of a given spectrum
# ============================================================================

import numpy as np


def density(freq, asd, at):
    """Amplitude density (V/rtHz) at the frequencies at, log-log between points.

    Below the first point it holds its value; above the last it is zero."""
    freq = np.asarray(freq, dtype=float)
    asd = np.asarray(asd, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(asd < 0) or not np.all(np.isfinite(asd)):
        raise ValueError("noise: the spectrum needs rising frequencies and finite, non-negative densities")
    at = np.asarray(at, dtype=float)
    log = np.interp(np.log(np.clip(at, freq[0], None)), np.log(freq), np.log(np.maximum(asd, 1e-30)))
    out = np.exp(log)
    out[at > freq[-1]] = 0.0
    return out


def power(freq, asd, low, high, points=4000):
    """Integrated power (V^2) of the spectrum from low to high."""
    if high <= low:
        return 0.0
    grid = np.geomspace(low, high, points)
    return float(np.trapezoid(density(freq, asd, grid) ** 2, grid))


def record(freq, asd, dt, count, rng, static=True):
    """count samples at step dt of noise with the given one-sided spectrum.

    Frequencies below one over the record's length cannot be drawn as a
    waveform; with static, their power is drawn as one constant per record."""
    shaper = Shaper(freq, asd, dt, count, static)
    return shaper.samples(*shaper.draw(rng))


class Shaper:
    """Records of one spectrum and length: draw() takes one record's random
    numbers, in record()'s order; samples() turns any number of draws,
    stacked, into records."""

    def __init__(self, freq, asd, dt, count, static=True):
        bins = np.fft.rfftfreq(count, dt)
        sigma = density(freq, asd, bins) * np.sqrt(count / (4 * dt))
        sigma[0] = 0.0
        if count % 2 == 0:
            sigma[-1] = 0.0
        self.count = count
        self.sigma = sigma
        self.static = np.sqrt(power(freq, asd, freq[0], 1 / (count * dt))) if static else None

    def draw(self, rng):
        real = rng.standard_normal(len(self.sigma))
        imag = rng.standard_normal(len(self.sigma))
        slow = rng.standard_normal() if self.static is not None else 0.0
        return real, imag, slow

    def samples(self, real, imag, slow):
        samples = np.fft.irfft(self.sigma * (np.asarray(real) + 1j * np.asarray(imag)), self.count)
        if self.static is not None:
            samples += self.static * np.asarray(slow)[..., None]
        return samples


def rms(freq, asd, low, high):
    return np.sqrt(power(freq, asd, low, high))
