# ============================================================================
# test_measures.py       Measure lines of bw, disp, trip, iin and recovery
# ============================================================================
import math
import os
import re
import subprocess

import pytest

from ngspice_figures import ROOT

BENCHES = os.path.join(ROOT, "benches")
CHECKS = os.path.join(BENCHES, "checks")


def run(deck):
    """Figures of a check deck; fails on any ngspice error."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    errors = [line for line in (done.stdout + done.stderr).split("\n") if re.search(r"(?i)^\s*error|can't evaluate", line)]
    assert not errors, errors
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}


def near(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# ---------------------------------------------------------------- disp
RAMP = 0.1e-9


def route_crossing(tau, part):
    """Time from a ramp's start until an RC of tau crosses part of the ramp's height."""
    return tau * math.log(tau * (math.exp(RAMP / tau) - 1) / (RAMP * (1 - part)))


def disp_answer(rising, falling, delays):
    """Source-referred delays of every window, and the dispersion."""
    spreads = []
    for up, down, delay in zip(rising, falling, delays):
        steps = [(down, 100 / 200), (up, 100 / 200), (down, 100 / 105), (up, 100 / 105)]
        late = [route_crossing(tau, part) - part * RAMP + delay for tau, part in steps]
        spreads.append((late[2] - late[0], late[3] - late[1], late[0]))
    return spreads


BASE_UP = [100e-12, 150e-12, 200e-12, 250e-12, 300e-12]
BASE_DOWN = [120e-12, 140e-12, 160e-12, 180e-12, 200e-12]
DELAYS = [0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9]


@pytest.mark.parametrize("deck, rising, falling", [
    ("benches/checks/disp_check.sp", BASE_UP, BASE_DOWN),
    ("tests/cases/disp_reversed.sp", [200e-12, 180e-12, 160e-12, 140e-12, 120e-12], [300e-12, 250e-12, 200e-12, 150e-12, 100e-12]),
])
def test_disp_times_each_edge_from_the_source(deck, rising, falling):
    found = run(deck)
    spreads = disp_answer(rising, falling, DELAYS)
    for channel, (rise, fall, _) in enumerate(spreads):
        assert near(found[f"spread_rise_ch{channel}"], rise * 1e12)
        assert near(found[f"spread_fall_ch{channel}"], fall * 1e12)
    assert near(found["dispersion_ps"], max(max(rise, fall) for rise, fall, _ in spreads) * 1e12)
    assert near(found["delay_100mv_ps"], spreads[0][2] * 1e12)
    # the comparator switches as in_k crosses thr_k, so the chain adds nothing
    assert abs(found["chain_dispersion_ps"]) < 5


def test_disp_worst_edges_differ_between_orders():
    # the base deck's worst is channel 4's falling edge, the reversed deck's channel 0's rising edge
    base = disp_answer(BASE_UP, BASE_DOWN, DELAYS)
    assert max(base[4][:2]) == base[4][1] and base[4][1] > max(max(spread[:2]) for spread in base[:4])


@pytest.mark.parametrize("deck", ["disp_chatter.sp", "disp_inverted.sp", "disp_dead.sp"])
def test_disp_gives_no_figure_without_clean_edges(deck):
    found = run(f"tests/cases/{deck}")
    assert "dispersion_ps" not in found and "delay_100mv_ps" not in found


# ---------------------------------------------------------------- trip
def trip_level(down_ns, up_ns):
    falling = 1.605 - 1e-4 * (down_ns + 0.05 - 30)
    rising = 1.595 + 1e-4 * (up_ns + 0.05 - 170)
    return (rising - falling) * 1e3, ((rising + falling) / 2 - 1.6) * 1e3


@pytest.mark.parametrize("deck, edges", [
    ("benches/checks/trip_check.sp", [(80, 226), (78, 224), (84, 221), (76, 226), (86, 223)]),
    ("tests/cases/trip_reversed.sp", [(86, 223), (78, 224), (84, 221), (76, 226), (80, 226)]),
])
def test_trip_reads_offset_from_route_zero_and_the_widest_hysteresis(deck, edges):
    found = run(deck)
    levels = [trip_level(*pair) for pair in edges]
    for channel, (hysteresis, offset) in enumerate(levels):
        assert abs(found[f"hyst_ch{channel}"] - hysteresis) < 0.005
        assert abs(found[f"offset_ch{channel}"] - offset) < 0.005
    assert abs(found["offset_mv"] - levels[0][1]) < 0.005
    assert abs(found["hyst_mv"] - max(hysteresis for hysteresis, _ in levels)) < 0.005


def test_trip_chatter_on_one_channel_leaves_no_hysteresis():
    found = run("tests/cases/trip_chatter.sp")
    assert "hyst_mv" not in found and "hyst_ch2" not in found
    assert abs(found["offset_mv"] - 0.3) < 0.005


def test_trip_inverted_route_zero_gives_nothing():
    found = run("tests/cases/trip_inverted.sp")
    assert "hyst_mv" not in found and "offset_mv" not in found


# ---------------------------------------------------------------- iin
# The stand-in draws nA through straight lines between its points on each
# side of the threshold (mV from the input), flat beyond 200 mV; the measure
# judges its states 1 mV apart from +-1 to +-200 mV.  No corner bends the line
# by 0.5 nA or more from one state to the next, so every state counts as settled.
BASE = {"a": {"hi": [(0, 110), (26, 100), (200, 106)], "lo": [(-200, 120), (-26, 129), (0, 125)]},
        "b": {"hi": [(0, 210), (26, 200), (200, 205)], "lo": [(-200, 230), (-26, 250), (0, 245)]}}
REVERSED = {"a": {"hi": [(0, 112), (26, 100), (200, 106)], "lo": [(-200, 120), (-26, 90), (0, 100)]},
            "b": {"hi": [(0, 205), (26, 200), (200, 201)], "lo": [(-200, 210), (-26, 215), (0, 212)]}}


def drawn(points, mv):
    """nA on a straight line between the two points about mv, flat beyond the last."""
    points = sorted(points)
    mv = min(max(mv, points[0][0]), points[-1][0])
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= mv <= x1:
            return y0 + (y1 - y0)*(mv - x0)/(x1 - x0)


def worst(route):
    """Largest change between a high and a low state, and where its states lie."""
    pairs = [(abs(drawn(route["hi"], h) - drawn(route["lo"], -l)), h, -l)
             for h in range(1, 201) for l in range(1, 201)]
    return max(pairs)


@pytest.mark.parametrize("deck, currents", [
    ("benches/checks/iin_check.sp", BASE),
    ("tests/cases/iin_reversed.sp", REVERSED),
])
def test_iin_takes_the_largest_change_across_the_threshold(deck, currents):
    found = run(deck)
    one, five = worst(currents["a"]), worst(currents["b"])
    assert found["delta_1to1_na"] == pytest.approx(one[0], abs=0.01)
    assert found["delta_5way_na"] == pytest.approx(five[0], abs=0.01)
    assert found["delta_na"] == pytest.approx(max(one[0], five[0]), abs=0.01)
    assert found["delta_swept_na"] == found["delta_na"]
    assert (found["worst_high_mv_route0"], found["worst_low_mv_route0"]) == (one[1], one[2])
    assert found["unsettled_route0"] == 0 and found["unsettled_route1"] == 0
    assert (found["worst_high_mv_route1"], found["worst_low_mv_route1"]) == (five[1], five[2])
    # the passes are the same static states
    assert found["lag_na_route0"] < 0.01 and found["lag_na_route1"] < 0.01


def test_iin_reads_a_level_from_the_pass_that_had_settled():
    # 20 nA on the up pass at -37 mV only: the down pass gives that level and
    # its neighbours, and every level is judged
    found = run("tests/cases/iin_spike.sp")
    assert found["unsettled_route0"] == 0 and found["unsettled_route1"] == 0
    assert found["delta_1to1_na"] == pytest.approx(worst(BASE["a"])[0], abs=0.01)
    assert found["delta_na"] == pytest.approx(worst(BASE["b"])[0], abs=0.01)


def test_iin_worst_pairs_differ_between_orders():
    # base: five-way, the low side's peak against the high side's dip;
    # reversed: one-to-one, the high side's peak against the low side's dip
    assert worst(BASE["b"])[0] > worst(BASE["a"])[0]
    assert worst(REVERSED["a"])[0] > worst(REVERSED["b"])[0]
    assert worst(BASE["a"])[1:] == (26, -26) and worst(REVERSED["a"])[1:] == (1, -26)


def test_iin_breaks_down_each_level():
    found = run("benches/checks/iin_check.sp")
    for mv in (10, 50, 200):
        change = abs(drawn(BASE["a"]["hi"], mv) - drawn(BASE["a"]["lo"], -mv))
        assert found[f"delta_{mv}mv_route0"] == pytest.approx(change, abs=0.01)
    # peak: 1/3 pe threshold 426.7 mV above a 1.36 V input; baseline: 13.3 mV below 1.8 V
    quiescent = abs(drawn(BASE["a"]["hi"], 1000*(1.8 - 0.04/3 - 1.36)) - drawn(BASE["a"]["lo"], -1000*0.04/3))
    assert found["delta_quiescent_na"] == pytest.approx(quiescent, abs=0.01)
    assert found["iin_na"] == pytest.approx(106, abs=0.01)


def test_iin_takes_the_quiescent_pair_when_it_is_the_largest():
    # 190 nA at the 11 pe peak against 127 nA at the baseline (13.3 mV below
    # the 1/3 pe threshold): 63 nA, over the sweeps' 29 and 50
    found = run("tests/cases/iin_quiescent.sp")
    quiescent = abs(190 - drawn(BASE["a"]["lo"], -1000*0.04/3))
    assert quiescent == pytest.approx(63, abs=0.1)
    assert found["delta_quiescent_na"] == pytest.approx(quiescent, abs=0.01)
    assert found["delta_na"] == pytest.approx(quiescent, abs=0.01)
    assert found["delta_swept_na"] == pytest.approx(worst(BASE["b"])[0], abs=0.01)


@pytest.mark.parametrize("deck, reason", [
    ("iin_stuck.sp", "out1 does not change once"),
    ("iin_inverted.sp", "out0 does not change once"),
    ("iin_level.sp", "with out0 off a logic level"),
    ("iin_short.sp", "before its end"),
    ("iin_empty.sp", "before its end"),
    # a zig-zag leaves no state settled
    ("iin_jumpy.sp", "do not cover +-200 mV in fine steps"),
    # 2 nA between the passes leaves out every level
    ("iin_lag.sp", "do not cover +-200 mV in fine steps"),
    ("iin_coarse.sp", "do not cover +-200 mV in fine steps"),
])
def test_iin_gives_no_figure_for_a_run_it_cannot_judge(deck, reason):
    done = subprocess.run(["ngspice", "-b", f"tests/cases/{deck}"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    assert reason in done.stdout
    assert not re.search(r"(?m)^delta_(swept_)?na = ", done.stdout)


def test_iin_without_a_second_run_gives_no_figure():
    # ngspice itself reports the circuit that it could not read
    done = subprocess.run(["ngspice", "-b", "tests/cases/iin_noplot.sp"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert "route 1: the run made no plot" in done.stdout
    assert not re.search(r"(?m)^delta_(swept_)?na = ", done.stdout)


# ---------------------------------------------------------------- recovery
@pytest.mark.parametrize("deck, normal, recovery", [
    ("benches/checks/recovery_check.sp", 0.6, 1.3),
    ("tests/cases/recovery_reversed.sp", 0.8, 1.3),
])
def test_recovery_takes_the_slowest_channel(deck, normal, recovery):
    found = run(deck)
    assert found["normal_ns"] == pytest.approx(normal, abs=0.01)
    assert found["recovery_ns"] == pytest.approx(recovery, abs=0.01)


@pytest.mark.parametrize("deck", ["recovery_chatter.sp", "recovery_inverted.sp", "recovery_held.sp"])
def test_recovery_gives_no_figure_without_clean_edges(deck):
    found = run(f"tests/cases/{deck}")
    assert "recovery_ns" not in found
    assert found["normal_ns"] == pytest.approx(0.6, abs=0.01)


# ---------------------------------------------------------------- bw
def corner(resistance):
    return math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * resistance * 1e-12) / 1e6


@pytest.mark.parametrize("deck, routes", [
    ("benches/checks/bw_check.sp", [200, 300, 250, 350, 280]),
    ("tests/cases/bw_reversed.sp", [350, 300, 250, 200, 280]),
])
def test_bw_takes_the_slowest_route(deck, routes):
    found = run(deck)
    for route, resistance in enumerate(routes):
        assert near(found[f"bw_route{route}"], corner(resistance), 0.002)
    assert near(found["bw_5way_mhz"], corner(max(routes)), 0.002)
    assert near(found["bw_1to1_mhz"], corner(80), 0.002)


def test_bw_two_runs_take_one_to_one_from_the_second():
    found = run("tests/cases/bw_two_runs.sp")
    assert near(found["bw_5way_mhz"], corner(350), 0.002)
    assert near(found["bw_1to1_mhz"], corner(80), 0.002)


def test_bw_without_a_second_analysis_gives_no_figure():
    # ngspice itself reports the failed run, so the deck's exit status is not 0
    done = subprocess.run(["ngspice", "-b", "tests/cases/bw_second_fails.sp"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert "doAnalyses" in done.stdout + done.stderr or "aborted" in done.stdout + done.stderr
    assert not re.search(r"(?m)^bw_(1to1|5way)_mhz = ", done.stdout)


@pytest.mark.parametrize("deck", ["bw_open.sp", "bw_wide.sp"])
def test_bw_gives_no_five_way_figure_for_a_broken_route(deck):
    found = run(f"tests/cases/{deck}")
    assert "bw_5way_mhz" not in found
    assert near(found["bw_1to1_mhz"], corner(80), 0.002)


# ---------------------------------------------------------------- the benches run the same lines
MEASURES = {
    "bw": ["optran 1 1 1 1n 1u 500n", "run", "foreach k 0 1 2 3 4", "let route$k = v(xa.xana.xcore.in$k)", "end",
           "set bw_first = $curplot", "alterparam range=0", "reset", "optran 1 1 1 1n 1u 500n", "run",
           "strcmp bw_same $curplot $bw_first", "if $bw_same = 0",
           'echo "bw: the one-to-one run made no analysis, so no figure"', "else",
           "foreach k 0 1 2 3 4", "let route$k = ac1.route$k", "end", "set five = route", "set one = xa.xana.xcore.in0",
           ".include bw_measure.inc", "end"],
    "disp": ["optran 1 1 1 1n 200n 50n", "run", "set inner = xa.xana.xcore.in", ".include disp_measure.inc"],
    "trip": ["optran 1 1 1 1n 1u 500n", "tran 1n 280n 0 100p", ".include trip_measure.inc"],
    "iin": [".include iin_measure.inc"],
    "recovery": ["optran 1 1 1 1n 200n 50n", "run", "set inner = xa.xana.xcore.in", ".include recovery_measure.inc"],
}


def control(path):
    text = open(path).read()
    found = re.findall(r"(?ms)^\.control\n(.*?)^\.endc", text)
    assert len(found) == 1, f"{path} needs exactly one control section"
    return [line.strip() for line in found[0].split("\n") if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("bench", sorted(MEASURES))
def test_bench_measures_with_its_include_alone(bench):
    assert control(os.path.join(BENCHES, f"{bench}.sp")) == MEASURES[bench]


@pytest.mark.parametrize("bench", sorted(MEASURES))
def test_check_deck_runs_the_same_include(bench):
    lines = control(os.path.join(CHECKS, f"{bench}_stand.inc"))
    assert f".include ../{bench}_measure.inc" in lines
    assert not [line for line in lines if re.match(r"(?i)(meas|echo|let|print)\b", line)]


def test_every_check_deck_is_tested():
    decks = {name for name in os.listdir(CHECKS) if name.endswith("_check.sp")}
    assert decks == {f"{bench}_check.sp" for bench in MEASURES}
