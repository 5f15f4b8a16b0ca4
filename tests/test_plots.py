# ============================================================================
# test_plots.py          Readers and measures of the datasheet's plots
# ============================================================================
import json
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import datafiles  # noqa: E402
import plot_bw  # noqa: E402
import plot_delay  # noqa: E402
import plot_model  # noqa: E402
import plot_noise  # noqa: E402
import plot_offset  # noqa: E402
from model import pulse, records  # noqa: E402

# ---------------------------------------------------------------- readers


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.txt", " frequency a b\n 1e6 -0.5 2\n 2e6 -1.5 4\n")
    table = datafiles.read_table(path, ["b"])
    assert table == {"frequency": [1e6, 2e6], "b": [2.0, 4.0]}


@pytest.mark.parametrize("text", [
    " frequency a\n 1e6 x\n",           # not a number
    " frequency a\n 1e6 nan\n",         # nan
    " frequency a\n 1e6 1 2\n",         # ragged
    " frequency a\n",                   # header only
    " frequency c\n 1e6 1\n",           # column missing
    "",
])
def test_table_refuses_garbled_files(tmp_path, text):
    with pytest.raises(SystemExit):
        datafiles.read_table(write(tmp_path / "t.txt", text), ["a"])


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        datafiles.read_table(str(tmp_path / "none.txt"), ["a"])


def test_figure_reads_value_and_empty_line(tmp_path):
    path = write(tmp_path / "run.log", "offset_ch0 = 1\noffset_mv = -0.820366\nhyst_mv = \n")
    assert datafiles.read_figure(path, "offset_mv") == pytest.approx(-0.820366)
    assert datafiles.read_figure(path, "hyst_mv") is None


@pytest.mark.parametrize("text", [
    "offset_ch0 = 1\n",                          # absent
    "offset_mv = 1\noffset_mv = 2\n",            # twice
    "offset_mv = 1.2.3\n",                       # garbled
    "offset_mv = inf\n",
])
def test_figure_refuses_garbled_logs(tmp_path, text):
    with pytest.raises(SystemExit):
        datafiles.read_figure(write(tmp_path / "run.log", text), "offset_mv")


def test_figure_of_a_stopped_run_is_none_only_when_allowed(tmp_path):
    path = write(tmp_path / "run.log", "doAnalyses: TRAN:  Timestep too small; time = 9.7e-08\n"
                                       "tran simulation(s) aborted\nhyst_mv = 0\n")
    assert datafiles.read_figure(path, "offset_mv", stopped_ok=True) is None
    with pytest.raises(SystemExit):
        datafiles.read_figure(path, "offset_mv")


def test_figure_missing_from_a_finished_run_fails_even_when_stops_are_allowed(tmp_path):
    path = write(tmp_path / "run.log", "hyst_mv = 0.3\n")
    with pytest.raises(SystemExit):
        datafiles.read_figure(path, "offset_mv", stopped_ok=True)


def test_figure_refuses_a_missing_log(tmp_path):
    with pytest.raises(SystemExit):
        datafiles.read_figure(str(tmp_path / "run.log"), "offset_mv")

# ---------------------------------------------------------------- offset


def trip_folder(tmp_path, values):
    for sample, value in enumerate(values, 1):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        text = "" if value is None else f"{value}"
        lines = [f"offset_ch{channel} = {'' if value is None else value + channel}" for channel in range(5)]
        (folder / "run.log").write_text("\n".join(lines) + f"\noffset_mv = {text}\n")
    return str(tmp_path)


def test_offset_collects_samples_and_lists_the_empty_ones(tmp_path):
    folder = trip_folder(tmp_path, [-1.5, None, 2.0])
    route0, channels, empty = plot_offset.collect(folder, 3)
    assert route0 == [-1.5, 2.0]
    assert sorted(channels) == sorted([-1.5, -0.5, 0.5, 1.5, 2.5, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert empty == [2]


def test_offset_takes_a_stopped_sample_as_one_without_figure(tmp_path):
    folder = trip_folder(tmp_path, [-1.5, 0.5, 2.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("tran simulation(s) aborted\n")
    route0, channels, empty = plot_offset.collect(folder, 3)
    assert route0 == [-1.5, 2.0] and empty == [2]


def test_offset_spread_is_the_sample_sigma():
    mean, sigma = plot_offset.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14.0 / 3.0))
    with pytest.raises(SystemExit):
        plot_offset.spread([1.0])


def test_offset_fails_on_a_missing_sample(tmp_path):
    folder = trip_folder(tmp_path, [-1.5, 0.5])
    with pytest.raises(SystemExit):
        plot_offset.collect(folder, 3)


def test_offset_writes_its_picture(tmp_path):
    (tmp_path / "trip").mkdir()
    folder = trip_folder(tmp_path / "trip", [-1.5, None, 2.0])
    png = tmp_path / "offset.png"
    plot_offset.main([folder, str(png), "--samples", "3"])
    assert png.stat().st_size > 1000

# ---------------------------------------------------------------- delay


def delay_table(steps, delays_ps, vddl=1.2, step=10e-12, stop=100e-9):
    """EMF steps (time, level) about thr = 1.6 V, each output switching after its delay."""
    count = int(round(stop / step)) + 1
    time = [index * step for index in range(count)]
    emf, outputs = [], [[] for _ in range(5)]
    for moment in time:
        level = 1.7
        for at, value in steps:
            if moment >= at:
                level = value
        emf.append(level)
        for channel in range(5):
            state = 0.0
            for at, value in steps:
                # input below thr sets out_k high, one delay later
                if moment >= at + delays_ps[channel][value < 1.6] * 1e-12:
                    state = vddl if value < 1.6 else 0.0
            outputs[channel].append(state)
    table = {"time": time, "emf": emf, "thr": [1.6] * count, "vddl": [vddl] * count}
    for channel in range(5):
        table[f"o{channel}"] = outputs[channel]
    return table


STEPS = [(20.005e-9, 1.5), (40.005e-9, 1.7), (60.005e-9, 1.595), (80.005e-9, 1.5)]
# channel: (delay after a rise of the EMF, after a fall), unequal, in ps
DELAYS = [(600, 800), (700, 900), (650, 820), (610, 1300), (900, 750)]


def test_delay_of_known_steps():
    found = plot_delay.delays(delay_table(STEPS, DELAYS), 10e-9, 20e-9)
    for channel, (after_rise, after_fall) in enumerate(DELAYS):
        falling = sorted(found[(channel, True)])
        rising = sorted(found[(channel, False)])
        assert [round(point[0]) for point in falling] == [5, 100]
        assert [round(point[0]) for point in rising] == [100]
        for overdrive, delay in falling:
            assert delay == pytest.approx(after_fall, abs=11)
        assert rising[0][1] == pytest.approx(after_rise, abs=11)


def test_delay_refuses_a_swapped_edge():
    table = delay_table(STEPS, DELAYS)
    table["o3"] = [1.2 - value for value in table["o3"]]
    with pytest.raises(SystemExit):
        plot_delay.delays(table, 10e-9, 20e-9)


def test_delay_refuses_a_chattering_output():
    table = delay_table(STEPS, DELAYS)
    index = int(round(30e-9 / 10e-12))
    table["o1"][index] = 0.0
    with pytest.raises(SystemExit):
        plot_delay.delays(table, 10e-9, 20e-9)


def test_delay_refuses_a_table_without_steps():
    table = delay_table([], DELAYS)
    with pytest.raises(SystemExit):
        plot_delay.delays(table, 10e-9, 20e-9)

# ---------------------------------------------------------------- noise


def noise_table(density, gain_at_1m, points_per_decade=20):
    frequency = [10 ** (3 + index / points_per_decade) for index in range(6 * points_per_decade + 1)]
    # output density density*gain everywhere; inoise follows a gain that halves above 1 MHz
    gain = [gain_at_1m if value <= 1.0001e6 else gain_at_1m / 2 for value in frequency]
    return {"frequency": frequency,
            "onoise_spectrum": [density * gain_at_1m] * len(frequency),
            "inoise_spectrum": [density * gain_at_1m / each for each in gain]}


def test_noise_refers_by_the_gain_at_1_mhz():
    density, gain = plot_noise.referred(noise_table(4e-9, 25.0))
    assert gain == pytest.approx(25.0)
    assert all(value == pytest.approx(4e-9) for value in density)


def test_noise_total_of_white_density():
    table = noise_table(4e-9, 25.0)
    density, _ = plot_noise.referred(table)
    expected = 4e-9 * math.sqrt(1e9 - 1e3)
    assert plot_noise.total(table["frequency"], density) == pytest.approx(expected, rel=1e-6)


def test_noise_needs_a_point_at_1_mhz():
    table = noise_table(4e-9, 25.0)
    keep = [index for index, value in enumerate(table["frequency"]) if not 3e5 < value < 3e6]
    table = {name: [values[index] for index in keep] for name, values in table.items()}
    with pytest.raises(SystemExit):
        plot_noise.referred(table)


def test_noise_total_refuses_falling_frequencies():
    with pytest.raises(SystemExit):
        plot_noise.total([1e3, 1e4, 5e3], [1e-9] * 3)

# ---------------------------------------------------------------- bandwidth


def test_bw_response_is_relative_to_its_first_point():
    assert plot_bw.relative([-0.4, -1.4, -3.4]) == pytest.approx([0.0, -1.0, -3.0])


def test_bw_writes_its_picture_and_fails_without_a_route(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    rows = [f" {10 ** (6 + index / 10):e} " + " ".join(["-0.1"] * 6) for index in range(41)]
    header = " frequency five0 five1 five2 five3 five4 one0\n"
    (folder / "bw_curves.txt").write_text(header + "\n".join(rows) + "\n")
    png = tmp_path / "bw.png"
    plot_bw.main([str(tmp_path), str(png)])
    assert png.stat().st_size > 1000
    (folder / "bw_curves.txt").write_text(header.replace("five4", "fiveX") + "\n".join(rows) + "\n")
    with pytest.raises(SystemExit):
        plot_bw.main([str(tmp_path), str(png)])

# ---------------------------------------------------------------- model


def ideal_params(tmp_path, channels=5):
    """A front end far faster than the pulse, with no offset, delay or noise to speak of."""
    channel = {"route": {"gain": 1.0, "poles": [1e12], "zeros": []},
               "preamp": {"gain": -100.0, "poles": [1e12], "zeros": []},
               "offset": 0.0, "trip_on": 1e-6, "trip_off": -1e-6, "delay_rise": 0.0, "delay_fall": 0.0,
               "noise_freq": [1e3, 1e9], "noise_asd": [1e-15, 1e-15]}
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"corner": "tt", "threshold": 1.76, "channels": [channel] * channels}))
    return str(path)


def test_model_width_is_the_pulse_width_through_an_ideal_front_end(tmp_path):
    _, discs = plot_model.load(ideal_params(tmp_path))
    table = plot_model.widths(discs, [2.0, 20.0])
    for row, pe in zip(table, [2.0, 20.0]):
        for k, level in enumerate(pulse.THRESHOLDS_PE):
            crossing = pulse.crossings(pe, level * pulse.PE)
            if crossing is None:
                assert math.isnan(row[k])
            else:
                assert row[k] == pytest.approx(crossing[1] - crossing[0], abs=5e-12)
    # 2 pe passes 1/3, 2/3 and 1 pe only; 1/3 pe is 11.25 ns wide, as u e^(1 - u) = sqrt(1/6)
    assert [math.isnan(w) for w in table[0]] == [False, False, False, True, True]
    assert table[0][0] == pytest.approx((2.992 - 0.180) * 4e-9, abs=0.02e-9)


def test_model_charge_error_of_an_ideal_front_end(tmp_path):
    _, discs = plot_model.load(ideal_params(tmp_path))
    levels = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    mean, rms = plot_model.charge_error(discs, [1.5, 5.0], 4)
    estimator, _ = records.charge_record(discs, [1.0], 2)
    for pe, m in zip([1.5, 5.0], mean):
        ideal = []
        for level in levels:
            crossing = pulse.crossings(pe, level)
            ideal.append(crossing[1] - crossing[0] if crossing else 0.0)
        assert m == pytest.approx(estimator(ideal) / pulse.charge(pe) - 1, abs=2e-3)
    assert all(value < 1e-3 for value in rms)


def test_model_writes_its_picture(tmp_path):
    png = tmp_path / "model.png"
    plot_model.main([ideal_params(tmp_path), str(png), "--points", "4", "--pulses", "2"])
    assert png.stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "{}", '{"channels": [{"route": 1}]}', "not json"])
def test_model_refuses_garbled_parameters(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_model.load(str(path))


def test_model_refuses_missing_parameters_or_channels(tmp_path):
    with pytest.raises(SystemExit):
        plot_model.load(str(tmp_path / "none.json"))
    with pytest.raises(SystemExit):
        plot_model.load(ideal_params(tmp_path, channels=4))


def test_model_records_take_channel_0_of_the_delay_sweep(tmp_path):
    table = delay_table(STEPS, DELAYS)
    names = ["time", "emf", "thr", "vddl"] + [f"o{channel}" for channel in range(5)]
    rows = [" ".join(f"{table[name][index]:.6e}" for name in names) for index in range(len(table["time"]))]
    path = write(tmp_path / "delay_sweep.txt", " " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    found = records.transistor_delays(path)
    # out0 rises 800 ps after the source falls, falls 600 ps after it rises
    assert sorted(found) == [5, 100]
    assert found[100][0] == pytest.approx(800, abs=11) and found[100][1] == pytest.approx(600, abs=11)
    assert found[5][0] == pytest.approx(800, abs=11) and found[5][1] is None
    with pytest.raises(SystemExit):
        records.transistor_delays(str(tmp_path / "none.txt"))
