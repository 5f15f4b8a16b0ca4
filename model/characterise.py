# ============================================================================
# characterise.py        Model parameters from the characterisation runs
# ============================================================================

import re

import numpy as np

from . import decks
from .discriminator import Discriminator
from .lti import band, fit_best
from .measure import MeasureError, crossing, read_table

OP_LINE = re.compile(r"^model_op g(\d) (\S+) a\1 (\S+)\s*$")


def operating_point(log_text):
    """Per channel: DC of the last gain stage's output and the pair's output level."""
    found = {}
    for line in log_text.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            try:
                g, a = float(match.group(2)), float(match.group(3))
            except ValueError:
                raise MeasureError(f"operating point: not a number in {line.strip()!r}")
            if not (np.isfinite(g) and np.isfinite(a)):
                raise MeasureError(f"operating point: not finite in {line.strip()!r}")
            found[int(match.group(1))] = (g, a)
    if sorted(found) != list(range(decks.CHANNELS)):
        raise MeasureError(f"operating point: channels {sorted(found)} printed, 0 to {decks.CHANNELS - 1} expected")
    return found


def trips(table):
    """Trip levels of the pre-amplifier output and the output delays, from the chain run."""
    t, g, h, out, half = (table[k] for k in ("scale", "g", "h", "out", "half"))
    times = decks.chain_times()
    up, down = times["slow_up"], times["slow_down"]
    level = float(np.median(half))
    # out must start low, be high at the triangle's top, low at its end
    for at, high in ((up[0], False), (up[1], True), (down[1], False)):
        value = np.interp(at, t, out)
        if (value > level) != high:
            raise MeasureError(f"chain: out is {'low' if high else 'high'} at {at:.3g} s")
    # the hysteresis stage snaps once on each slope
    on_time = crossing(t, h, 0.0, _direction(t, h, up), up)
    off_time = crossing(t, h, 0.0, _direction(t, h, down), down)
    trip_on = float(np.interp(on_time, t, g))
    trip_off = float(np.interp(off_time, t, g))
    if not trip_on > trip_off:
        raise MeasureError(f"chain: trip levels {trip_on:.4g} and {trip_off:.4g} V show no hysteresis")
    # fast steps: from g crossing its trip level to out at vddl/2
    step_up, step_down, stop = times["step_up"], times["step_down"], times["stop"]
    t_out_rise = crossing(t, out, level, +1, (step_up, step_down))
    t_g_rise = crossing(t, g, trip_on, +1, (step_up, t_out_rise))
    t_out_fall = crossing(t, out, level, -1, (step_down, stop))
    t_g_fall = crossing(t, g, trip_off, -1, (step_down, t_out_fall))
    return trip_on, trip_off, t_out_rise - t_g_rise, t_out_fall - t_g_fall


def _direction(t, h, window):
    start = np.interp(window[0], t, h)
    end = np.interp(window[1], t, h)
    if start == end:
        raise MeasureError("chain: the hysteresis stage does not switch")
    return 1 if end > start else -1


def discriminators(ac, op, chain, noises, threshold):
    """One Discriminator a channel, and the fit errors of its route and pre-amplifier."""
    freq = ac["scale"].real if np.iscomplexobj(ac["scale"]) else ac["scale"]
    trip_on, trip_off, delay_rise, delay_fall = chain
    made, errors = [], []
    for k in range(decks.CHANNELS):
        route_h = ac[f"in{k}"]
        pre_h = ac[f"g{k}"] / route_h
        route, route_error = fit_best(*band(freq, route_h))
        preamp, pre_error = fit_best(*band(freq, pre_h))
        gain = ac[f"g{k}"][0].real
        # source level at which g is zero, less the threshold
        source = threshold - 0.5e-3
        offset = source - op[k][0] / gain - threshold
        noise_freq, noise_asd = noises[k]
        made.append(Discriminator(route, preamp, offset, trip_on, trip_off, delay_rise, delay_fall,
                                  list(noise_freq), list(noise_asd)))
        errors.append((route_error, pre_error))
    return made, errors
