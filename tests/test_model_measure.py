# ============================================================================
# test_model_measure.py  Readers and measures of the model bench
# ============================================================================
import numpy as np
import pytest

from model import characterise, decks
from model.measure import MeasureError, any_crossings, crossing, read_table, worst


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


GOOD = """ frequency  in0  in0  g  
 1e6  1.0  -0.1  2.0
 1e7  0.5  -0.5  3.0
"""


def test_read_table_real_and_complex(tmp_path):
    table = read_table(write(tmp_path, GOOD), [("in0", True), "g"])
    assert table["in0"][1] == 0.5 - 0.5j
    assert list(table["g"]) == [2.0, 3.0]
    assert list(table["scale"]) == [1e6, 1e7]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), ["g"])


@pytest.mark.parametrize("text", [
    GOOD.replace("0.5  -0.5", "0.5  x0.5"),                 # garbled number
    GOOD.replace("3.0", "nan"),                             # not finite
    GOOD.replace(" 1e7  0.5  -0.5  3.0\n", " 1e7  0.5  -0.5\n"),   # short row
    GOOD.replace("  g  ", "  h  "),                         # wrong vector
    GOOD.split("\n")[0] + "\n",                             # header only
    GOOD.replace("1e7", "1e5"),                             # scale does not rise
])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), [("in0", True), "g"])


def test_crossing_known_and_chattering():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 3e-9, 0.0, 1.2) * (t < 7e-9)
    assert crossing(t, v, 0.6, +1, (0, 5e-9)) == pytest.approx(3e-9, abs=10e-12)
    assert crossing(t, v, 0.6, -1, (5e-9, 10e-9)) == pytest.approx(7e-9, abs=10e-12)
    # the same edge in the other sense is not there
    with pytest.raises(MeasureError):
        crossing(t, v, 0.6, -1, (0, 5e-9))
    # an output that toggles three times in the window
    chatter = v.copy()
    chatter[(t > 3.5e-9) & (t < 3.6e-9)] = 0.0
    with pytest.raises(MeasureError):
        crossing(t, chatter, 0.6, +1, (0, 5e-9))
    assert any_crossings(t, chatter, 0.6, (0, 5e-9)) == 3


def test_worst_both_orders_and_missing():
    assert worst([10.0, -50.0]) == 50.0
    assert worst([-50.0, 10.0]) == 50.0
    assert worst([-5.0]) == 5.0
    with pytest.raises(MeasureError):
        worst([10.0, None])
    with pytest.raises(MeasureError):
        worst([])


def op_log(values):
    return "\n".join(f"model_op g{k} {g} a{k} {a}" for k, (g, a) in enumerate(values))


def test_operating_point_reads_every_channel():
    op = characterise.operating_point("noise\n" + op_log([(0.1 * k, 2.9) for k in range(5)]))
    assert op[3] == (pytest.approx(0.3), 2.9)


@pytest.mark.parametrize("log", [
    op_log([(0.1, 2.9)] * 4),                               # a channel missing
    op_log([(0.1, 2.9)] * 4 + [("nan", 2.9)]),              # not finite
    op_log([(0.1, 2.9)] * 4 + [("0.1e", 2.9)]),             # garbled
])
def test_operating_point_garbled(log):
    with pytest.raises(MeasureError):
        characterise.operating_point(log)


def chain_table(trip_on=0.05, trip_off=-0.04, delay=(400e-12, 450e-12), invert=False):
    """A stand-in chain run: g follows the drive times 10, h snaps at the
    trip levels, out follows h after the delays."""
    times = decks.chain_times()
    dt = 5e-12
    t = np.arange(0, times["stop"], dt)
    s = decks.SPAN
    points = [(0, -s), (times["slow_up"][0], -s), (times["slow_up"][1], s), (times["slow_down"][1], -s),
              (times["slow_down"][1] + decks.EDGE, -decks.SWING), (times["step_up"], -decks.SWING),
              (times["step_up"] + decks.EDGE, decks.SWING),
              (times["step_down"], decks.SWING), (times["step_down"] + decks.EDGE, -decks.SWING)]
    drive = np.interp(t, [p[0] for p in points] + [times["stop"]], [p[1] for p in points] + [-decks.SWING])
    g = 10 * drive
    h = np.empty_like(g)
    state = False
    for i, value in enumerate(g):
        if not state and value > trip_on:
            state = True
        elif state and value < trip_off:
            state = False
        h[i] = 0.3 if state else -0.3
    rise = np.interp(t - delay[0], t, (h > 0).astype(float))
    fall = np.interp(t - delay[1], t, (h > 0).astype(float))
    high = np.where(h > 0, rise, fall)
    out = 1.2 * (1 - high if invert else high)
    return {"scale": t, "g": g, "h": h, "out": out, "half": np.full_like(t, 0.6)}


def test_trips_known_levels_and_delays():
    on, off, rise, fall = characterise.trips(chain_table())
    assert on == pytest.approx(0.05, abs=2e-3)
    assert off == pytest.approx(-0.04, abs=2e-3)
    assert rise == pytest.approx(400e-12, abs=10e-12)
    assert fall == pytest.approx(450e-12, abs=10e-12)


def test_trips_refuse_an_inverted_chain():
    with pytest.raises(MeasureError):
        characterise.trips(chain_table(invert=True))


def test_discriminators_offset_sign_and_gain():
    # route 0.98 with one pole, pre-amplifier -300 with two; g is zero 2 mV
    # above the threshold, so the source sits 2.5 mV below that point
    from model.lti import Transfer
    freq = np.geomspace(1e6, 20e9, 141)
    route = Transfer(0.98, [1.5e9])
    preamp = Transfer(-300.0, [400e6, 2e9])
    ac = {"scale": freq}
    for k in range(decks.CHANNELS):
        ac[f"in{k}"] = route.response(freq)
        ac[f"g{k}"] = route.response(freq) * preamp.response(freq)
    threshold = 1.76
    gain = 0.98 * -300.0
    g_dc = gain * ((threshold - 0.5e-3) - (threshold + 2e-3))
    op = {k: (g_dc, 2.9) for k in range(decks.CHANNELS)}
    noises = {k: (np.geomspace(1e3, 1e10, 8), np.full(8, 1e-6)) for k in range(decks.CHANNELS)}
    discs, errors = characterise.discriminators(ac, op, (0.05, -0.04, 4e-10, 5e-10), noises, threshold)
    disc = discs[0]
    assert disc.offset == pytest.approx(2e-3, abs=1e-6)
    assert disc.gain == pytest.approx(gain, rel=1e-3)
    assert sorted(disc.preamp.poles) == pytest.approx([400e6, 2e9], rel=1e-2)
    # trips at g of +50 and -40 mV: 0.31 mV apart at the source, centre 0.017 mV lower
    assert disc.source_hysteresis() == pytest.approx(0.09 / 294, rel=1e-3)
    assert disc.source_offset() == pytest.approx(2e-3 + 0.005 / gain, abs=1e-7)
    assert max(max(e) for e in errors) < 0.01
