# ============================================================================
# lti.py                 Real-pole transfer functions, fit and response
# ============================================================================
"""H(s) = K prod(1 + s/wz) / prod(1 + s/wp), poles and zeros in Hz."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter, lfilter_zi


@dataclass
class Transfer:
    gain: float                             # DC gain, signed
    poles: list = field(default_factory=list)   # Hz, left half plane
    zeros: list = field(default_factory=list)   # Hz; negative is a right-half-plane zero

    def response(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        h = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            h *= 1 + s / zero
        for pole in self.poles:
            h /= 1 + s / pole
        return h

    def normalised(self):
        return Transfer(1.0, list(self.poles), list(self.zeros))

    def cascade(self, other):
        return Transfer(self.gain * other.gain, self.poles + other.poles, self.zeros + other.zeros)

    def filter(self, x, dt):
        """Response to samples x (piecewise linear), from rest at x[0]; each
        row of a two-dimensional x is a record of its own."""
        if len(self.zeros) > len(self.poles):
            raise ValueError("transfer: more zeros than poles")
        y = np.asarray(x, dtype=float) * self.gain
        zeros = list(self.zeros) + [None] * (len(self.poles) - len(self.zeros))
        for pole, zero in zip(self.poles, zeros):
            y = _section(y, dt, pole, zero)
        return y


def _section(x, dt, pole, zero):
    """(1 + s/wz)/(1 + s/wp), exact for a piecewise-linear input."""
    a = np.exp(-2 * np.pi * pole * dt)
    c = (1 - a) / (2 * np.pi * pole * dt)
    low = np.array([1 - c, c - a])              # ramp-invariant one-pole section
    if zero is None:
        num = low
    else:
        # (1 + s/wz)/(1 + s/wp) = k + (1 - k)/(1 + s/wp), k = wp/wz
        k = pole / zero
        num = k * np.array([1.0, -a]) + (1 - k) * low
    den = np.array([1.0, -a])
    zi = lfilter_zi(num, den) * x[..., :1]
    y, _ = lfilter(num, den, x, zi=zi)
    return y


def fit(freq, h, poles, zeros=0, guesses=None):
    """Least-squares fit of K, poles and zeros to a measured response.

    The residual is log(H_fit/H), so gain and phase errors weigh alike at
    every frequency.  Returns the transfer and its RMS log error."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    sign = 1.0 if h[0].real >= 0 else -1.0
    top = freq[-1]
    bottom = freq[0]
    if guesses is None:
        guesses = [np.geomspace(max(bottom * 10, top / 1e3), top, poles + 2)[1:-1] * scale
                   for scale in (0.3, 1.0, 3.0)]

    def build(params):
        gain = sign * np.exp(params[0])
        pole_list = list(np.exp(params[1:1 + poles]))
        zero_list = [top / w for w in params[1 + poles:]]
        return Transfer(gain, pole_list, zero_list)

    def residual(params):
        ratio = np.log(build(params).response(freq) / h)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    best = None
    for guess in guesses:
        start = [np.log(abs(h[0]))] + list(np.log(guess)) + [0.1] * zeros
        try:
            result = least_squares(residual, start, method="lm", max_nfev=4000)
        except ValueError:
            continue
        error = np.sqrt(np.mean(result.fun ** 2))
        if np.isfinite(error) and (best is None or error < best[1]):
            best = (build(result.x), error)
    if best is None:
        raise ValueError("transfer: no fit converged")
    return best


def fit_best(freq, h, orders=((1, 0), (2, 0), (2, 1), (3, 0), (3, 1), (4, 1)), good=0.01):
    """The lowest order in the list whose RMS log error is under good, else the best."""
    best = None
    for poles, zeros in orders:
        transfer, error = fit(freq, h, poles, zeros)
        if best is None or error < best[1]:
            best = (transfer, error)
        if error < good:
            return transfer, error
    return best


def band(freq, h, drop=0.1):
    """Points up to where |H| first falls below drop times its low-frequency value."""
    magnitude = np.abs(h)
    below = np.nonzero(magnitude < drop * magnitude[0])[0]
    end = below[0] + 1 if len(below) else len(freq)
    return freq[:end], h[:end]
