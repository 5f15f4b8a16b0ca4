# ============================================================================
# discriminator.py       One route and discriminator of the fan-out
# ============================================================================
"""Source EMF -> route -> linear pre-amplifier -> comparator with hysteresis
-> fixed output delay.

The pre-amplifier output g(t) (volts across the last gain stage) is

    g(t) = H0 * (P{R{emf}}(t) - threshold - offset) + n(t)

where R and P are the route and pre-amplifier normalised to unit DC gain,
H0 is the DC gain from the source EMF to g, offset is the source level at
which g is zero less the threshold, and n is the output noise.  out rises
when g climbs through trip_on and falls when g drops through trip_off; each
edge then waits its fixed delay."""

from dataclasses import dataclass, field

import numpy as np

from . import noise as noise_mod
from .lti import Transfer


@dataclass
class Discriminator:
    route: Transfer                 # source EMF to in_k
    preamp: Transfer                # in_k to the last gain stage's output
    offset: float                   # V of source EMF
    trip_on: float                  # V at the pre-amplifier output, out rises
    trip_off: float                 # V at the pre-amplifier output, out falls
    delay_rise: float               # s, trip to out at vddl/2
    delay_fall: float
    noise_freq: list = field(default_factory=list)     # Hz
    noise_asd: list = field(default_factory=list)      # V/rtHz at the pre-amplifier output

    @property
    def gain(self):
        return self.route.gain * self.preamp.gain

    def source_offset(self):
        """Centre of the two trip levels, as source EMF less the threshold."""
        return self.offset + (self.trip_on + self.trip_off) / (2 * self.gain)

    def source_hysteresis(self):
        return (self.trip_on - self.trip_off) / abs(self.gain)

    def output(self, emf, dt, threshold, noise=None):
        """Pre-amplifier output for EMF samples at step dt, from rest at emf[0]."""
        shaped = self.preamp.normalised().filter(self.route.normalised().filter(emf, dt), dt)
        g = self.gain * (shaped - threshold - self.offset)
        if noise is not None:
            g = g + noise
        return g

    def noise(self, count, dt, rng):
        return noise_mod.record(self.noise_freq, self.noise_asd, dt, count, rng)

    def edges(self, emf, dt, threshold, noise=None, t_start=0.0):
        """Output edges as (time, +1 rising or -1 falling), in time order."""
        g = self.output(emf, dt, threshold, noise)
        return comparator(g, dt, self.trip_on, self.trip_off, self.delay_rise, self.delay_fall, t_start)


def comparator(g, dt, trip_on, trip_off, delay_rise, delay_fall, t_start=0.0):
    """Edges of a comparator with hysteresis on samples g (trip_on > trip_off)."""
    if not trip_on > trip_off:
        raise ValueError("comparator: trip_on must lie above trip_off")
    high = g[0] > 0.5 * (trip_on + trip_off)
    edges = []
    index = 0
    count = len(g)
    while index < count:
        if high:
            hits = np.nonzero(g[index:] < trip_off)[0]
            level, sign, delay = trip_off, -1, delay_fall
        else:
            hits = np.nonzero(g[index:] > trip_on)[0]
            level, sign, delay = trip_on, +1, delay_rise
        if not len(hits):
            break
        at = index + hits[0]
        if at == 0:
            time = 0.0
        else:
            # linear interpolation between the samples either side
            before, after = g[at - 1], g[at]
            time = (at - 1 + (level - before) / (after - before)) * dt
        edges.append((t_start + time + delay, sign))
        high = not high
        index = at
    return edges


def width(edges, rise_window, fall_window):
    """Time from the one rise in rise_window to the one fall in fall_window."""
    rises = [t for t, s in edges if s > 0 and rise_window[0] <= t < rise_window[1]]
    falls = [t for t, s in edges if s < 0 and fall_window[0] <= t < fall_window[1]]
    if len(rises) != 1 or len(falls) != 1:
        return None
    return falls[0] - rises[0]
