# ============================================================================
# records.py             Long records of the model, outside CI
# ============================================================================
"""python3 -m model.records PARAMS.json DELAY_SWEEP.txt OUT.md

PARAMS.json is what the model bench leaves in its run folder at a corner
(build/signoff/dfo.sim.model/spec/model/CORNER/params.json); DELAY_SWEEP.txt
is the table of doc/plots/delay_sweep.sp at the same corner, the transistors'
delay against overdrive."""

import json
import os
import sys

import numpy as np

from . import pulse, simulate
from .discriminator import Discriminator
from .estimators import ChargeEstimator, highest, peak_time
from .lti import Transfer

SEED   = 20261220
STEP   = simulate.STEP


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    discs = []
    for item in data["channels"]:
        discs.append(Discriminator(Transfer(**item["route"]), Transfer(**item["preamp"]), item["offset"],
                                   item["trip_on"], item["trip_off"], item["delay_rise"], item["delay_fall"],
                                   item["noise_freq"], item["noise_asd"]))
    return data.get("corner", ""), discs


def delay_overdrive(disc, overdrives, threshold=1.6):
    """Delay from a step of the source EMF from 100 mV above the threshold to
    Vod below it, to the output's rise, and back for the fall."""
    t = np.arange(0, 30e-9, STEP)
    step_at = 5e-9
    rows = []
    for od in overdrives:
        down = np.where(t < step_at, threshold + 0.1, threshold - od)
        up = np.where(t < step_at, threshold - 0.1, threshold + od)
        rise = [e for e, s in disc.edges(down, STEP, threshold) if s > 0]
        fall = [e for e, s in disc.edges(up, STEP, threshold) if s < 0]
        rows.append((od, (rise[0] - step_at) if rise else None, (fall[0] - step_at) if fall else None))
    return rows


def transistor_delays(path):
    """Channel 0's delays from delay_sweep.txt: {overdrive mV: (rise ps, fall ps)},
    out0 rising as the source falls through the threshold."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for folder in (os.path.join(root, "doc", "plots"), os.path.join(root, "benches")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import plot_delay
    from datafiles import read_table

    table = read_table(path, ["emf", "thr", "vddl"] + plot_delay.OUTPUTS)
    found = plot_delay.delays(table, 10e-9, 20e-9)
    out = {}
    for falling, column in ((True, 0), (False, 1)):
        for overdrive, delay in found.get((0, falling), []):
            key = round(overdrive)
            if abs(overdrive - key) > 0.05:
                raise ValueError(f"{path}: overdrive {overdrive:.3f} mV is not a whole mV")
            out.setdefault(key, [None, None])[column] = delay
    return out


def widths(disc_list, pe, rng=None):
    """Time over each of the five thresholds, channel k on threshold k."""
    samples = int(round(simulate.RECORD / STEP))
    t = np.arange(samples) * STEP
    t0 = simulate.START + (rng.uniform(0, 1e-9) if rng is not None else 0.0)
    out = []
    for k, disc in enumerate(disc_list):
        level = pulse.BASELINE - pulse.THRESHOLDS_PE[k] * pulse.PE
        noise = disc.noise(samples, STEP, rng) if rng is not None else None
        edges = disc.edges(pulse.emf(t, t0, pe), STEP, level, noise)
        rises = [e for e, s in edges if s > 0]
        falls = [e for e, s in edges if s < 0 and rises and e > rises[0]]
        out.append(falls[0] - rises[0] if rises and falls else 0.0)
    return out


def charge_record(discs, amplitudes, count):
    levels = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
    training = np.geomspace(0.5, 60, 30)
    estimator = ChargeEstimator(levels).calibrate([widths(discs, pe) for pe in training],
                                                  [pulse.charge(pe) for pe in training])
    rng = np.random.default_rng(SEED)
    rows = []
    for pe in amplitudes:
        ratios = []
        for _ in range(count):
            try:
                ratios.append(estimator(widths(discs, pe, rng)) / pulse.charge(pe))
            except ValueError:
                ratios.append(np.nan)
        ratios = np.array(ratios)
        good = ratios[np.isfinite(ratios)]
        rows.append((pe, float(np.mean(good)) if len(good) else None,
                     float(np.std(good)) if len(good) else None, int(np.sum(~np.isfinite(ratios)))))
    return estimator, rows


def peak_record(discs, amplitudes, count):
    rows = []
    for pe in amplitudes:
        magnitudes = [n * pulse.PE for n in pulse.THRESHOLDS_PE]
        index = highest(magnitudes, pe * pulse.PE)
        if index is None:
            rows.append((pe, None, None, None))
            continue
        deviations, misses, _ = simulate.peak_set(discs[index], pe, count, SEED + int(pe * 100))
        rows.append((pe, index, float(np.std(deviations)) if len(deviations) else None, misses))
    return rows


def fmt(value, scale=1.0, digits=1):
    return "none" if value is None else f"{value * scale:.{digits}f}"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    corner, discs = load(argv[1])
    spice = transistor_delays(argv[2])
    lines = [f"# Model records at {corner}", "",
             f"Written by `python3 -m model.records` from the model bench's parameters of {argv[1]}",
             "(route and pre-amplifier poles, trip levels, delays and noise of each channel,",
             "characterised by the bench at that corner). Channel k carries threshold k",
             "(1/3, 2/3, 1, 3 and 8 pe). Seeded; each run gives the same tables.", ""]

    lines += ["## Delay against overdrive", "",
              "Channel 0, steps of the source EMF from 100 mV beyond a 1.6 V threshold to Vod",
              "across it, to out at vddl/2; out rises as the source falls. The transistors'",
              f"columns are channel 0 of {argv[2]}",
              "(doc/plots/delay_sweep.sp, the extracted core, 5 to 100 mV only).", "",
              "| Vod, mV | rise, model, ps | rise, transistors, ps | fall, model, ps | fall, transistors, ps |",
              "|---|---|---|---|---|"]
    for od, rise, fall in delay_overdrive(discs[0], [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]):
        spice_rise, spice_fall = spice.get(round(od * 1e3), (None, None))
        lines.append(f"| {od * 1e3:g} | {fmt(rise, 1e12)} | {fmt(spice_rise, 1, 1) if spice_rise else 'not run'} "
                     f"| {fmt(fall, 1e12)} | {fmt(spice_fall, 1, 1) if spice_fall else 'not run'} |")

    lines += ["", "## Peak time against amplitude", "",
              "Front end's share of the peak-time RMS (equation 3 on the highest threshold passed",
              "by 5 mV), 500 noisy pulses an amplitude.", "",
              "| amplitude, pe | threshold | RMS, ps | missed |", "|---|---|---|---|"]
    for pe, index, rms, misses in peak_record(discs, [0.5, 1, 2, 3, 5, 11, 20, 40, 60], 500):
        name = "none" if index is None else ("1/3", "2/3", "1", "3", "8")[index] + " pe"
        lines.append(f"| {pe:g} | {name} | {fmt(rms, 1e12)} | {fmt(misses, 1, 0)} |")

    estimator, rows = charge_record(discs, [0.5, 1, 2, 3, 5, 8, 11, 20, 30, 40, 60], 200)
    line = "none" if estimator.line is None else f"{estimator.line[0]:.4f} + {estimator.line[1] * 1e-9:.4f}/ns x dt_top"
    lines += ["", "## Charge estimator", "",
              "Q = c_Q (Q+ + Q-), calibrated on the model's noiseless pulses from 0.5 to 60 pe",
              "(least squares in the relative error):",
              f"c_Q = {estimator.constant:.4f} while the top threshold's width is under 10 ns, else {line}.",
              "200 noisy pulses an amplitude; estimate over the true charge.", "",
              "| amplitude, pe | mean | RMS | no estimate |", "|---|---|---|---|"]
    for pe, mean, rms, bad in rows:
        lines.append(f"| {pe:g} | {fmt(mean, 1, 3)} | {fmt(rms, 1, 3)} | {bad} |")
    with open(argv[3], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
