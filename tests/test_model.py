# ============================================================================
# test_model.py          Known answers of the model's equations
# ============================================================================
import math

import numpy as np
import pytest

from model import noise, pulse, simulate
from model.discriminator import Discriminator, comparator, width
from model.estimators import ChargeEstimator, highest, peak_time, sums
from model.lti import Transfer, band, fit_best

TAU = 200e-12


def pole(tau):
    return 1 / (2 * math.pi * tau)


# ---------------------------------------------------------------- transfer

def test_single_pole_step_delay():
    dt = 1e-12
    x = np.r_[np.zeros(100), np.ones(3000)]
    y = Transfer(1.0, [pole(TAU)]).filter(x, dt)
    crossing = np.argmax(y >= 0.5)
    t50 = (crossing - 1 + (0.5 - y[crossing - 1]) / (y[crossing] - y[crossing - 1])) * dt
    # the input ramps over the sample before index 100, so it steps at 99.5
    assert t50 - 99.5 * dt == pytest.approx(TAU * math.log(2), abs=0.5e-12)


def test_filter_starts_at_rest_and_keeps_gain():
    y = Transfer(-3.0, [1e9, 2e9], [-5e9]).filter(np.full(500, 0.2), 1e-12)
    assert np.allclose(y, -0.6)


def test_lead_lag_step_jumps_by_pole_over_zero():
    dt = 1e-13
    y = Transfer(1.0, [1e9], [4e9]).filter(np.r_[0.0, np.ones(50)], dt)
    # (1 + s/wz)/(1 + s/wp) jumps at once to wp/wz
    assert y[1] == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("overdrive", [0.005, 0.1])
def test_step_overdrive_delay(overdrive):
    # one pole before an ideal comparator: tau ln((100 mV + Vod)/Vod)
    dt = 1e-12
    disc = Discriminator(Transfer(1.0, [pole(TAU)]), Transfer(-1.0), 0.0, 1e-9, -1e-9, 0.0, 0.0)
    emf = np.r_[np.full(100, 1.6 + 0.1), np.full(5000, 1.6 - overdrive)]
    edges = disc.edges(emf, dt, 1.6)
    assert len(edges) == 1 and edges[0][1] == +1
    expected = 99.5 * dt + TAU * math.log((0.1 + overdrive) / overdrive)
    assert edges[0][0] == pytest.approx(expected, abs=1e-12)


def test_fit_recovers_poles_and_zero():
    truth = Transfer(-150.0, [300e6, 1.5e9], [-6e9])
    freq = np.geomspace(1e6, 20e9, 140)
    transfer, error = fit_best(*band(freq, truth.response(freq), drop=0.01))
    assert error < 1e-3
    assert transfer.gain == pytest.approx(-150.0, rel=1e-3)
    assert sorted(transfer.poles) == pytest.approx([300e6, 1.5e9], rel=1e-2)


def test_band_stops_below_a_tenth():
    freq = np.geomspace(1e6, 1e10, 81)
    f, h = band(freq, Transfer(1.0, [1e8]).response(freq))
    assert abs(h[-1]) < 0.1 and abs(h[-2]) >= 0.1


# ---------------------------------------------------------------- noise

def test_noise_record_rms_flat():
    freq = np.geomspace(1e3, 1e9, 121)
    asd = np.full_like(freq, 10e-9)
    rng = np.random.default_rng(3)
    x = np.concatenate([noise.record(freq, asd, 10e-12, 100000, rng, static=False) for _ in range(10)])
    assert np.std(x) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=0.02)


def test_noise_record_rms_one_pole():
    freq = np.geomspace(1e3, 1e10, 141)
    corner = 100e6
    asd = 10e-9 / np.sqrt(1 + (freq / corner) ** 2)
    rng = np.random.default_rng(4)
    x = np.concatenate([noise.record(freq, asd, 10e-12, 100000, rng) for _ in range(20)])
    expected = 10e-9 * math.sqrt(corner * math.atan(1e10 / corner))
    assert np.std(x) == pytest.approx(expected, rel=0.03)
    assert noise.rms(freq, asd, 1e3, 1e10) == pytest.approx(expected, rel=0.01)


def test_noise_is_seeded():
    freq = np.geomspace(1e3, 1e9, 61)
    asd = np.full_like(freq, 1e-9)
    a = noise.record(freq, asd, 1e-11, 1000, np.random.default_rng(7))
    b = noise.record(freq, asd, 1e-11, 1000, np.random.default_rng(7))
    assert np.array_equal(a, b)


def test_noise_refuses_a_garbled_spectrum():
    with pytest.raises(ValueError):
        noise.density([1e3, 1e3], [1e-9, 1e-9], [1e4])
    with pytest.raises(ValueError):
        noise.density([1e3, 1e4], [1e-9, float("nan")], [1e4])


# ---------------------------------------------------------------- pulse and estimators

def test_pulse_peak_and_charge():
    t = np.arange(0, 40e-9, 1e-12)
    a = pulse.amplitude(t, 5e-9, 1.0)
    assert t[np.argmax(a)] == pytest.approx(9e-9, abs=1e-12)
    assert a.max() == pytest.approx(0.040, rel=1e-6)
    assert np.trapezoid(a, t) == pytest.approx(pulse.charge(1.0), rel=1e-4)
    # 5.91 pC through 50 ohm at 1 pe
    assert pulse.charge(1.0) / pulse.SOURCE == pytest.approx(5.911e-12, rel=1e-3)


@pytest.mark.parametrize("pe,level", [(1.0, 0.0267), (3.0, 0.040), (11.0, 0.120), (40.0, 0.320)])
def test_peak_time_of_the_noiseless_pulse(pe, level):
    t0 = 5e-9
    t1, t2 = pulse.crossings(pe, level)
    assert pulse.amplitude(t0 + t1, t0, pe) == pytest.approx(level, rel=1e-9)
    assert peak_time(t0 + t1, t0 + t2) == pytest.approx(t0 + pulse.RISE, abs=1e-15)
    # a rise time off by two moves it by hundreds of ps
    assert abs(peak_time(t0 + t1, t0 + t2, rise=2 * pulse.RISE) - (t0 + pulse.RISE)) > 200e-12


def test_peak_time_through_a_wide_front_end():
    dt = 2e-12
    t = np.arange(0, 30e-9, dt)
    fast = Discriminator(Transfer(1.0, [50e9]), Transfer(-100.0, [50e9]), 0.0, 1e-6, -1e-6, 0.0, 0.0)
    edges = fast.edges(pulse.emf(t, 5e-9, 1.0), dt, pulse.BASELINE - 2 * pulse.PE / 3)
    (rise, _), (fall, _) = edges
    # the two 3 ps poles delay both crossings alike
    assert peak_time(rise, fall) - (9e-9 + 2 * 3.2e-12) == pytest.approx(0, abs=2e-12)


def noisy_disc():
    """A two-pole front end with a noise that moves the crossings by tens of ps."""
    return Discriminator(Transfer(1.0, [1e9]), Transfer(-50.0, [2e9, 3e9]), 2e-4, 2e-3, -1e-3,
                         300e-12, 250e-12, [1e3, 1e6, 1e9, 3e9], [4e-7, 2e-7, 2e-7, 1e-8])


def one_by_one(disc, pe, count, seed):
    """The peak set pulse by pulse: start, noise, edges, equation 3."""
    level = pulse.BASELINE - [n * pulse.PE for n in pulse.THRESHOLDS_PE][1]
    rng = np.random.default_rng(seed)
    samples = int(round(simulate.RECORD / simulate.STEP))
    t = np.arange(samples) * simulate.STEP
    errors, misses = [], 0
    for _ in range(count):
        t0 = simulate.START + rng.uniform(0, 1e-9)
        edges = disc.edges(pulse.emf(t, t0, pe), simulate.STEP, level, disc.noise(samples, simulate.STEP, rng))
        rises = [e for e, s in edges if s > 0 and e > t0]
        falls = [e for e, s in edges if s < 0 and rises and e > rises[0]]
        if not rises or not falls:
            misses += 1
            continue
        errors.append(peak_time(rises[0], falls[0]) - (t0 + pulse.RISE))
    return np.array(errors), misses


def test_peak_set_in_batches_equals_pulse_by_pulse():
    disc = noisy_disc()
    errors, misses, index = simulate.peak_set(disc, 1.0, 7, 11, batch=3)
    reference, reference_misses = one_by_one(disc, 1.0, 7, 11)
    assert index == 1 and misses == reference_misses == 0
    assert errors == pytest.approx(reference, abs=1e-16)
    # the noise moves each pulse differently, and another seed gives other pulses
    assert np.std(errors) > 1e-12
    other, _, _ = simulate.peak_set(disc, 1.0, 7, 12, batch=3)
    assert np.all(np.abs(other - errors) > 1e-15)


def test_filter_of_rows_equals_filter_of_each():
    x = np.vstack([np.linspace(0, 1, 300), np.r_[0.5, np.ones(299)]])
    transfer = Transfer(-3.0, [1e9, 2e9], [-5e9])
    rows = transfer.filter(x, 1e-11)
    for row, each in zip(rows, x):
        assert row == pytest.approx(transfer.filter(each, 1e-11), abs=1e-15)


def test_peak_time_refuses_reversed_crossings():
    with pytest.raises(ValueError):
        peak_time(5e-9, 4e-9)


def test_highest_threshold_by_5_mv():
    levels = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    assert highest(levels, 1.0 * pulse.PE) == 1       # 2/3 pe, not 1 pe
    assert highest(levels, 1.5 * pulse.PE) == 2
    assert highest(levels, 3.0 * pulse.PE) == 2       # 3 pe is not passed by 5 mV
    assert highest(levels, 0.4 * pulse.PE) is None


def test_sums_known_rectangles():
    # three thresholds 1, 2, 3 with widths 10, 6, 2: past the top
    minus, plus = sums([1, 2, 3], [10, 6, 2])
    assert (minus, plus) == (1 * 10 + 1 * 6 + 1 * 2, 2 * 10 + 3 * 6 + 3 * 2)
    # below the top the last term takes the next level
    minus, plus = sums([1, 2, 3], [10, 6, 0])
    assert (minus, plus) == (16, 2 * 10 + 3 * 6)
    assert sums([1, 2, 3], [0, 0, 0]) == (0.0, 0.0)


# three thresholds 10, 30, 80 mV and two pulses given by their crossings (ns)
HAND_LEVELS = [0.010, 0.030, 0.080]
BELOW_TOP = [(1.0, 9.0), (2.0, 5.0), None]              # reaches 30 mV: N = 1
PAST_TOP = [(0.5, 11.5), (1.0, 8.0), (2.0, 4.0)]         # reaches 80 mV: N = top


def hand_widths(crossings):
    return [0.0 if c is None else (c[1] - c[0]) * 1e-9 for c in crossings]


def test_sums_by_hand_below_the_top():
    # widths 8, 3, 0 ns; Q- = a0 dt0 + (a1 - a0) dt1 = 10 x 8 + 20 x 3 = 140 mV ns,
    # Q+ = a1 dt0 + a2 dt1 = 30 x 8 + 80 x 3 = 480 mV ns
    minus, plus = sums(HAND_LEVELS, hand_widths(BELOW_TOP))
    assert minus == pytest.approx(140e-12, rel=1e-12)
    assert plus == pytest.approx(480e-12, rel=1e-12)


def test_sums_by_hand_past_the_top():
    # widths 11, 7, 2 ns; Q- = 10 x 11 + 20 x 7 + 50 x 2 = 350 mV ns,
    # Q+ = a1 dt0 + a2 dt1 + a_top dt_top = 30 x 11 + 80 x 7 + 80 x 2 = 1050 mV ns
    minus, plus = sums(HAND_LEVELS, hand_widths(PAST_TOP))
    assert minus == pytest.approx(350e-12, rel=1e-12)
    assert plus == pytest.approx(1050e-12, rel=1e-12)
    # the index swaps give other sums: (a_i - a_(i-1)) dt_(i-1) in Q- is 10 x 11 +
    # 20 x 11 + 50 x 7 = 680, a_(i-1) dt_i in Q+ is 10 x 7 + 30 x 2 + 80 x 2 = 290
    assert minus != pytest.approx(680e-12, rel=0.1) and plus != pytest.approx(290e-12, rel=0.1)


def test_charge_estimator_calibration_by_hand():
    below, past = hand_widths(BELOW_TOP), hand_widths(PAST_TOP)
    s_below, s_past = sum(sums(HAND_LEVELS, below)), sum(sums(HAND_LEVELS, past))
    # two pulses under 10 ns with s / q of 1 and 3: the relative fit gives
    # c = (1 + 3) / (1 + 9) = 0.4 (a fit in q would give another value)
    estimator = ChargeEstimator(HAND_LEVELS).calibrate([below, past], [s_below, s_past / 3])
    assert estimator.constant == pytest.approx(0.4, rel=1e-12)
    assert estimator.line is None
    assert estimator(below) == pytest.approx(0.4 * s_below, rel=1e-12)
    # past 10 ns on the top threshold, c_Q = 0.2 + 0.03/ns x dt_top
    longs = [[30e-9, 20e-9, top] for top in (10e-9, 12e-9, 15e-9)]
    truth = [(0.2 + 0.03e9 * w[2]) * sum(sums(HAND_LEVELS, w)) for w in longs]
    estimator = ChargeEstimator(HAND_LEVELS).calibrate([below] + longs, [s_below] + truth)
    assert estimator.constant == pytest.approx(1.0, rel=1e-12)
    assert estimator.line[0] == pytest.approx(0.2, rel=1e-9)
    assert estimator.line[1] == pytest.approx(0.03e9, rel=1e-9)
    # the 10 ns edge: just under takes the constant, at 10 ns the line
    under = [30e-9, 20e-9, 9.99e-9]
    assert estimator(under) == pytest.approx(sum(sums(HAND_LEVELS, under)), rel=1e-12)
    assert estimator(longs[0]) == pytest.approx(truth[0], rel=1e-9)


def test_charge_estimator_refuses_what_it_was_not_calibrated_for():
    below = hand_widths(BELOW_TOP)
    estimator = ChargeEstimator(HAND_LEVELS).calibrate([below], [1e-10])
    with pytest.raises(ValueError):
        estimator([30e-9, 20e-9, 12e-9])
    with pytest.raises(ValueError):
        ChargeEstimator(HAND_LEVELS).calibrate([below], [0.0])
    with pytest.raises(ValueError):
        ChargeEstimator(HAND_LEVELS).calibrate([[30e-9, 20e-9, 12e-9]], [1e-10])


def test_sums_refuse_inconsistent_widths():
    with pytest.raises(ValueError):
        sums([1, 2, 3], [10, 0, 2])
    with pytest.raises(ValueError):
        sums([2, 1, 3], [10, 6, 2])


def ideal_widths(pe, levels):
    out = []
    for level in levels:
        c = pulse.crossings(pe, level)
        out.append(c[1] - c[0] if c else 0.0)
    return out


def sampled_widths(pe, levels, dt=1e-12):
    t = np.arange(0, 60e-9, dt)
    a = pulse.amplitude(t, 5e-9, pe)
    out = []
    for level in levels:
        above = np.nonzero(a >= level)[0]
        out.append((above[-1] - above[0]) * dt if len(above) else 0.0)
    return out


def test_charge_sums_on_the_paper_pulse():
    # 2 pe reaches 1/3, 2/3 and 1 pe: Q- = a0 w0 + (a1 - a0) w1 + (a2 - a1) w2,
    # Q+ = a1 w0 + a2 w1 + a3 w2, from widths read off a sampled pulse
    levels = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    w = sampled_widths(2.0, levels)
    assert w[3] == 0 and w[2] > 0
    a = levels
    expected = (a[0] * w[0] + (a[1] - a[0]) * w[1] + (a[2] - a[1]) * w[2], a[1] * w[0] + a[2] * w[1] + a[3] * w[2])
    assert sums(levels, ideal_widths(2.0, levels)) == pytest.approx(expected, rel=1e-3)
    # 1/3 pe at 2 pe: u e^(1 - u) = sqrt(1/6) at u = 0.180 and 2.992, times 4 ns
    assert w[0] == pytest.approx((2.992 - 0.180) * 4e-9, abs=0.02e-9)


def test_charge_estimator_on_the_paper_pulse():
    levels = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    # calibrated on one amplitude, it returns that pulse's charge
    single = ChargeEstimator(levels).calibrate([ideal_widths(3.0, levels)], [pulse.charge(3.0)])
    assert single(ideal_widths(3.0, levels)) == pytest.approx(pulse.charge(3.0), rel=1e-9)
    # calibrated from 0.5 to 60 pe, it rises with the charge and stays within a factor of two
    training = np.geomspace(0.5, 60, 40)
    estimator = ChargeEstimator(levels).calibrate([ideal_widths(pe, levels) for pe in training],
                                                  [pulse.charge(pe) for pe in training])
    amplitudes = (0.5, 0.7, 1, 1.5, 2, 3, 5, 8, 11, 20, 30, 40, 60)
    estimates = [estimator(ideal_widths(pe, levels)) for pe in amplitudes]
    assert all(b > a for a, b in zip(estimates, estimates[1:]))
    for pe, estimate in zip(amplitudes, estimates):
        assert 0.5 < estimate / pulse.charge(pe) < 2.0


def test_charge_estimator_needs_calibration():
    with pytest.raises(ValueError):
        ChargeEstimator([1, 2])([1, 0])


# ---------------------------------------------------------------- comparator

def test_comparator_trips_and_delays():
    dt = 1e-12
    g = np.r_[np.linspace(-1, 1, 2001), np.linspace(1, -1, 2001)]
    edges = comparator(g, dt, 0.2, -0.1, 50e-12, 80e-12)
    assert [s for _, s in edges] == [+1, -1]
    assert edges[0][0] == pytest.approx(1200 * dt + 50e-12, abs=1e-13)
    assert edges[1][0] == pytest.approx((2001 + 1100) * dt + 80e-12, abs=2e-12)


def test_comparator_refuses_reversed_trips():
    with pytest.raises(ValueError):
        comparator(np.zeros(10), 1e-12, -0.1, 0.2, 0, 0)


def test_width_needs_one_edge_in_each_window():
    assert width([(1.0, +1), (5.0, -1)], (0, 3), (3, 9)) == 4.0
    assert width([(1.0, +1), (2.0, -1), (2.5, +1), (5.0, -1)], (0, 3), (3, 9)) is None
    assert width([(5.0, -1), (6.0, +1)], (0, 3), (3, 9)) is None
