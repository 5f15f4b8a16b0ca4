# ============================================================================
# test_benches.py        Tests of the benches' measurement scripts
# ============================================================================
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import edges  # noqa: E402
import soa  # noqa: E402
import soa_max  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BASE = 1.8
VDDL = 1.2


# ---------------------------------------------------------------- edges
def pulse_rows(depth, thresholds, outputs, start=100e-9, width=20e-9, step=0.5e-9, stop=200e-9):
    """outputs[k] is a list of (t_on, t_off) high intervals of out_k."""
    rows, time = [], 0.0
    while time <= stop:
        inside = start <= time <= start + width
        emf = BASE - (depth if inside else 0.0)
        row = [time, emf, VDDL]
        for channel in range(5):
            high = any(on <= time < off for on, off in outputs[channel])
            row += [BASE - thresholds[channel], VDDL if high else 0.0]
        rows.append(row)
        time += step
    return rows


def write(tmp_path, rows):
    path = tmp_path / "edges.txt"
    with open(path, "w") as handle:
        for row in rows:
            # wrdata writes the time before every vector
            handle.write(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:]) + "\n")
    return str(path)


THRESHOLDS = [0.0133, 0.0267, 0.040, 0.120, 0.320]
GOOD = [[(101e-9, 121e-9)]] * 3 + [[], []]


def test_clean_pulse_has_no_errors(tmp_path):
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, GOOD)))
    assert edges.count(rows, set(range(5)))[0] == 0


def powered_up(rows, ramp=20e-9, glitch=(24e-9, 25e-9)):
    """Supplies, source and thresholds rise from 0 in ramp; out0 glitches during it."""
    up = []
    for row in rows:
        share = min(row[0] / ramp, 1.0)
        values = [row[0], row[1] * share, row[2] * share]
        for channel in range(5):
            high = channel == 0 and glitch[0] <= row[0] < glitch[1]
            values += [row[3 + 2 * channel] * share, row[2] if high else row[4 + 2 * channel] * share]
        up.append(values)
    return up


def test_power_up_is_left_out_from_start(tmp_path):
    rows = edges.read(write(tmp_path, powered_up(pulse_rows(0.060, THRESHOLDS, GOOD))))
    assert edges.count(edges.after(rows, 30e-9), set(range(5)))[0] == 0
    # from the ramp's end on, the glitch at 24 ns is two stray edges
    assert edges.count(edges.after(rows, 20e-9), set(range(5)))[0] == 2


def test_start_after_the_last_row_fails(tmp_path):
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, GOOD)))
    with pytest.raises(SystemExit):
        edges.after(rows, 1e-6)


def test_stop_leaves_out_what_follows(tmp_path):
    # a stray pulse on out0 at 170 ns counts only while the rows reach it
    outputs = [[(101e-9, 121e-9), (170e-9, 175e-9)]] + GOOD[1:]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    assert edges.count(edges.after(rows, 30e-9), set(range(5)))[0] == 2
    assert edges.count(edges.after(rows, 30e-9, 165e-9), set(range(5)))[0] == 0
    assert edges.count(edges.after(rows, 30e-9, 172e-9), set(range(5)))[0] == 1


def test_stop_before_start_or_past_the_run_fails(tmp_path):
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, GOOD)))
    with pytest.raises(SystemExit):
        edges.after(rows, 50e-9, 40e-9)
    with pytest.raises(SystemExit):
        edges.after(rows, 30e-9, 300e-9)


def test_toggle_beyond_reach_is_two_errors(tmp_path):
    outputs = GOOD[:3] + [[(101e-9, 121e-9)], []]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    assert edges.count(rows, set(range(5)))[0] == 2


def test_missing_fall_and_stray_edge(tmp_path):
    outputs = [[(101e-9, 1.0)], [(101e-9, 121e-9), (170e-9, 175e-9)]] + GOOD[2:]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    # channel 0 never falls (1); channel 1 rises and falls after the window (2)
    errors, _ = edges.count(rows, set(range(5)))
    assert errors == 3


def test_margin_of_five_millivolts(tmp_path):
    quiet = [[]] * 5
    near = [0.057, 0.054, 0.070, 0.120, 0.320]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, near, quiet)))
    # 3 mV past ch0 is not judged; 6 mV past ch1 is, and misses both edges
    assert edges.count(rows, set(range(5)))[0] == 2


def test_inactive_channel_must_stay_quiet(tmp_path):
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, GOOD)))
    assert edges.count(rows, {0})[0] == 4
    assert edges.count(rows, {0, 1, 2})[0] == 0


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0 1.8 0 1.2\n")
    with pytest.raises(SystemExit):
        edges.read(str(path))
    path.write_text("0 abc\n")
    with pytest.raises(SystemExit):
        edges.read(str(path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "edges.py"), "--file", str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_inverted_output_counts_both_edges(tmp_path):
    # high outside the pulse: a fall at 101 ns, then a rise at 121 ns
    outputs = [[(0.0, 101e-9), (121e-9, 1.0)]] + GOOD[1:]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    errors, report = edges.count(rows, set(range(5)))
    assert errors == 2, report


@pytest.mark.parametrize("delay, expected", [(0.0, 0), (3e-9, 0), (7e-9, 2), (30e-9, 2)])
def test_late_output_counts_each_late_edge(tmp_path, delay, expected):
    outputs = [[(101e-9 + delay, 121e-9 + delay)]] + GOOD[1:]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    assert edges.count(rows, set(range(5)))[0] == expected


def test_fall_before_the_emf_returns_is_an_error(tmp_path):
    outputs = GOOD[:2] + [[(101e-9, 119e-9)], [], []]
    rows = edges.read(write(tmp_path, pulse_rows(0.060, THRESHOLDS, outputs)))
    assert edges.count(rows, set(range(5)))[0] == 1


def test_crossing_times_and_senses():
    rises, falls = edges.crossings([0, 1, 2, 3], [0, 1.2, 1.2, 0], 0.6)
    assert rises == [0.5] and falls == [2.5]


# ---------------------------------------------------------------- soa
def test_flatten_maps_ports_and_grounds():
    circuits = soa.read([os.path.join(CASES, "soa_small.sp")])
    devices = soa.flatten(circuits, "top", "xdut", ["in", "out", "0"], [])
    assert [kind for kind, _, _ in devices] == ["npn", "hv", "npn", "hv"]
    assert devices[0][2] == ["in", "out", "xdut.n1"]
    assert devices[2][2] == ["xdut.n1", "out", "0"]


def test_drawn_cell_joins_inner_nets_with_underscores():
    circuits = soa.read([os.path.join(CASES, "soa_small.sp")])
    devices = soa.flatten(circuits, "top", "xdut", ["in", "out", "0"], [], {"top"})
    assert devices[0][2] == ["in", "out", "xdut.n1"]
    devices = soa.flatten(circuits, "top", "xdut", ["in", "out", "0"], [], {"leaf"})
    assert devices[0][2] == ["in", "out", "xdut.n1"]
    circuits = soa.read([os.path.join(CASES, "soa_deep.sp")])
    devices = soa.flatten(circuits, "outer", "xo", ["p", "0"], [], {"mid"})
    assert devices[0][2] == ["p", "xo.xm.xl_b", "xo.xm.xl_c"]
    assert devices[2][2] == ["p", "xo.xm.k", "xo.xm.c"]
    devices = soa.flatten(circuits, "outer", "xo", ["p", "0"], [])
    assert devices[0][2] == ["p", "xo.xm.xl.b", "xo.xm.xl.c"]


def test_measures_name_every_device():
    lines = soa.measures([("npn", "x.q", ["c", "b", "0"]), ("hv", "x.m", ["d", "g", "s", "0"]),
                          ("hv", "x.n", ["p", "0", "0", "0"])])
    assert lines[:4] == ["let sv = -v(b)", "meas tran sv_vbe_1 max sv", "let sv = v(c)", "meas tran sv_vce_1 max sv"]
    assert lines[4:12] == ["let sv = v(g)-v(s)", "meas tran sv_gsx_2 max sv", "let sv = v(g)-v(s)", "meas tran sv_gsn_2 min sv",
                           "let sv = v(g)-v(d)", "meas tran sv_gdx_2 max sv", "let sv = v(g)-v(d)", "meas tran sv_gdn_2 min sv"]
    assert lines[12:] == ["let sv = -v(p)", "meas tran sv_gdx_3 max sv", "let sv = -v(p)", "meas tran sv_gdn_3 min sv"]


def test_measures_start_after_the_power_up(tmp_path):
    lines = soa.measures([("npn", "x.q", ["c", "b", "e"])], 30e-9)
    assert lines[1] == "meas tran sv_vbe_1 max sv from=3e-08"
    # in ngspice: a 2 V spike at 10 ns is left out, the 0.7 V one at 50 ns is the worst
    deck = tmp_path / "from.sp"
    deck.write_text("from\nve e 0 pwl(0 0 9n 0 10n 2 11n 0 49n 0 50n 0.7 51n 0 60n 0)\nvb b 0 0\nvc c 0 1\n"
                    ".tran 0.1n 60n\n.control\nrun\n" + "\n".join(lines) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = [line.split() for line in done.stdout.splitlines() if line.startswith("sv_vbe_1")]
    assert found and abs(float(found[0][2]) - 0.7) < 1e-6


def test_generator_reads_the_deck(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "soa.py"), "--top", "top", "--deck",
                           os.path.join(CASES, "soa_deck.sp"), "--instance", "xdut", os.path.join(CASES, "soa_small.sp")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "soa_devices = 4" in done.stdout
    wrong = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "soa.py"), "--top", "top", "--deck",
                            os.path.join(CASES, "soa_deck.sp"), "--instance", "xnone", os.path.join(CASES, "soa_small.sp")],
                           capture_output=True, text=True)
    assert wrong.returncode != 0


@pytest.mark.parametrize("order", [(0.4, 1.2), (1.2, 0.4)])
def test_worst_in_both_orders(order):
    text = f"sv_vbe_1 = {order[0]}\nsv_vbe_2 = {order[1]}\nsv_vce_1 = 0.9\nsv_vce_2 = 0.8\n"
    found = soa_max.worst(text, 2)
    assert found["vbe"][0] == 1.2 and found["vbe"][1] == (2 if order[1] > order[0] else 1)
    assert found["vce"] == (0.9, 1)


@pytest.mark.parametrize("order", [(-3.9, 3.2), (3.2, -3.9)])
def test_oxide_takes_either_sign(order):
    text = f"sv_gsx_1 = {order[0]}\nsv_gsn_1 = {order[0]}\nsv_gdx_2 = {order[1]}\nsv_gdn_2 = {order[1]}\n"
    value, number = soa_max.worst(text, 2)["vgs"]
    assert value == 3.9 and number == (1 if order[0] < 0 else 2)


def test_worst_fails_on_missing_or_nan():
    with pytest.raises(SystemExit):
        soa_max.worst("sv_vbe_1 = 0.4\n", 2)
    with pytest.raises(SystemExit):
        soa_max.worst("sv_vbe_1 = nan\n", 1)
    with pytest.raises(SystemExit):
        soa_max.worst("sv_vbe_1 = x1\n", 1)
    assert math.isclose(soa_max.worst("sv_gsx_1 = -0.5\nsv_gsn_1 = -0.7\n", 1)["vgs"][0], 0.7)


# ---------------------------------------------------------------- plot_waves
def test_plot_waves_draws_a_window_and_refuses_an_empty_one(tmp_path):
    import plot_waves
    path = write(tmp_path, pulse_rows(0.060, THRESHOLDS, GOOD))
    png = tmp_path / "w.png"
    assert plot_waves.main([path, str(png), "--start", "90", "--stop", "130"]) == 0
    assert png.stat().st_size > 1000
    with pytest.raises(SystemExit):
        plot_waves.main([path, str(tmp_path / "x.png"), "--start", "150", "--stop", "140"])
    with pytest.raises(SystemExit):
        plot_waves.main([path, str(tmp_path / "y.png"), "--start", "300"])
