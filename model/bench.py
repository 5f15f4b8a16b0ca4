# ============================================================================
# bench.py               Model bench: characterise, compare, run pulse sets
# ============================================================================
"""python3 -m model.bench, from the project's root, under signoff."""

import json
import os
import subprocess
import sys
import time

import numpy as np

from . import characterise, decks, noise, pulse, simulate
from .measure import MeasureError, crossing, read_table, worst

SEED       = 20261219
PULSES     = 1000
COMPARED   = (0, 4)             # route 0 and one T-switch route carry the 1 pe threshold
CHAR_LEVEL = pulse.BASELINE - pulse.PE     # the 1 pe threshold
TIMEOUT    = 1500               # s for one deck
SLOTS      = 2                  # ngspice runs at a time
# Channels 1 to 3 are T-switch routes like channel 4, and gave its noise to
# 0.1 % at tt (a run with all five), so only routes 0 and 4 get a .noise run.
NOISE_RUNS = (0, 4)


class SimulationError(Exception):
    pass


def start(directory, name, text):
    """Write a deck and start ngspice on it in the background."""
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(directory, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    return name, process, log, time.time()


def finish(started):
    """Wait for a deck; its log must end with model_done.  Returns the log."""
    name, process, log, begun = started
    try:
        code = process.wait(timeout=max(1.0, TIMEOUT - (time.time() - begun)))
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        code = "timed out"
    log.close()
    with open(log.name) as handle:
        output = handle.read()
    bad = [line for line in output.splitlines()
           if line.lower().lstrip().startswith("error") or "timestep too small" in line
           or "can't evaluate" in line]
    print(f"# {name}: {os.path.getmtime(log.name) - begun:.0f} s", file=sys.stderr)
    if code != 0 or bad or "model_done" not in output:
        raise SimulationError(f"{name}: ngspice failed ({code}); {bad[:3]}; see {log.name}")
    return output


def stop(started):
    """End a deck still running after another one failed."""
    name, process, log, _ = started
    if process.poll() is None:
        process.kill()
        process.wait()
    log.close()


def main():
    try:
        root = os.getcwd()
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        figures, params = bench(root, directory, header, netlist)
    except (SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(directory, "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


OP_FAILED = "Transient op failed"


def run(directory, texts, order, chain_text, retries=None):
    """Run the decks, SLOTS at a time, first come in order; the chain deck,
    whose text needs the analog deck's log, waits for it.  A deck whose
    operating point fails runs again as retries[name] gives it (a list of
    texts), its failed log kept as NAME.N.log.  Returns the logs."""
    retries = {name: list(texts_) for name, texts_ in (retries or {}).items()}
    running, logs, attempts = {}, {}, {}
    try:
        while len(logs) < len(order):
            for name in order:
                if len(running) >= SLOTS:
                    break
                if name in running or name in logs:
                    continue
                if name == "chain":
                    if "analog" not in logs:
                        continue
                    texts["chain"] = chain_text(logs["analog"])
                running[name] = start(directory, name, texts[name])
            done = [name for name, item in running.items()
                    if item[1].poll() is not None or time.time() - item[3] > TIMEOUT]
            if not done:
                time.sleep(0.2)
            for name in done:
                item = running.pop(name)
                try:
                    logs[name] = finish(item)
                except SimulationError:
                    with open(item[2].name) as handle:
                        failed_op = OP_FAILED in handle.read()
                    if not (failed_op and retries.get(name)):
                        raise
                    attempts[name] = attempts.get(name, 0) + 1
                    kept = f"{item[2].name[:-4]}.{attempts[name]}.log"
                    os.replace(item[2].name, kept)
                    print(f"# {name}: no operating point (see {kept}); again with the next one", file=sys.stderr)
                    texts[name] = retries[name].pop(0)
    finally:
        for item in running.values():
            stop(item)
    return logs


def bench(root, directory, header, netlist):
    noise_channels = list(NOISE_RUNS)

    # characterisation of the five-way circuit at the 1 pe trip point (operating
    # point, .ac, .noise of some routes), the chain at the pair's output level
    # of route 0, and the transistors on a 3 pe pulse with 1 pe thresholds on
    # the compared channels
    thresholds = simulate.levels()
    for k in COMPARED:
        thresholds[k] = CHAR_LEVEL
    texts = {"analog": decks.analog(root, header, netlist, CHAR_LEVEL),
             "compare": decks.compare(root, header, netlist, thresholds)}
    retries = {"compare": [decks.compare(root, header, netlist, thresholds, step) for step in decks.OP_STEPS[1:]]}
    for k in noise_channels:
        texts[f"noise{k}"] = decks.noise(root, header, netlist, CHAR_LEVEL, k)
    order = ["analog", "compare", "chain"] + [f"noise{k}" for k in noise_channels]
    logs = run(directory, texts, order,
               lambda log: decks.chain(root, header, netlist, characterise.operating_point(log)[0][1]), retries)

    op = characterise.operating_point(logs["analog"])
    ac = read_table(os.path.join(directory, "ac.txt"),
                    [(f"{kind}{k}", True) for k in range(decks.CHANNELS) for kind in ("in", "g")])
    noises = {}
    for k in noise_channels:
        table = read_table(os.path.join(directory, f"noise{k}.txt"), ["onoise_spectrum"])
        noises[k] = (table["scale"], table["onoise_spectrum"])
    # a channel without its own run takes the last T-switch route's spectrum
    for k in range(decks.CHANNELS):
        if k not in noises:
            noises[k] = noises[max(noise_channels)]
    chain = characterise.trips(read_table(os.path.join(directory, "chain.txt"), ["g", "h", "out", "half"]))
    discs, fit_errors = characterise.discriminators(ac, op, chain, noises, CHAR_LEVEL)

    # peak-time RMS at 1 pe, every channel, seeded
    begun = time.time()
    rms, figures = [], []
    for k, disc in enumerate(discs):
        deviations, misses, index = simulate.peak_set(disc, 1.0, PULSES, SEED + k)
        if misses or len(deviations) < PULSES // 2:
            raise MeasureError(f"peak set: channel {k} missed {misses} of {PULSES} pulses at 1 pe")
        rms.append(float(np.std(deviations)))
        figures.append((f"peak_rms_ch{k}_ps", rms[-1] * 1e12))
    print(f"# peak sets: {time.time() - begun:.0f} s", file=sys.stderr)

    # widths over the 1 pe threshold, transistors against the model
    wave = read_table(os.path.join(directory, "compare.txt"),
                      ["emf", "half"] + [f"o{k}" for k in range(decks.CHANNELS)])
    t = wave["scale"]
    level = float(np.median(wave["half"]))
    t0, end = decks.PULSE_T0, decks.COMPARE_STOP
    errors, widths = [], []
    for k in COMPARED:
        rise = crossing(t, wave[f"o{k}"], level, +1, (t0, t0 + 6e-9))
        fall = crossing(t, wave[f"o{k}"], level, -1, (t0 + 6e-9, end))
        model = simulate.pulse_width(discs[k], decks.PULSE_PE, CHAR_LEVEL, t0=t0, stop=end)
        if model is None:
            raise MeasureError(f"model: channel {k} gives no single pulse at 1 pe on 3 pe")
        errors.append(model - (fall - rise))
        widths += [(f"width_spice_ch{k}_ns", (fall - rise) * 1e9), (f"width_model_ch{k}_ns", model * 1e9)]
    figures = widths + figures

    d0 = discs[0]
    band_noise = noise.rms(d0.noise_freq, d0.noise_asd, 1e3, 1e9) / abs(d0.gain)
    figures += [("noise_uv", band_noise * 1e6),("offset_mv", d0.source_offset() * 1e3), ("hyst_mv", d0.source_hysteresis() * 1e3),
                ("delay_rise_ps", d0.delay_rise * 1e12), ("delay_fall_ps", d0.delay_fall * 1e12),
                ("fit_route_error", max(e[0] for e in fit_errors)),
                ("fit_preamp_error", max(e[1] for e in fit_errors)),
                ("peak_rms_ps", worst(rms) * 1e12), ("tot_error_ps", worst(errors) * 1e12)]
    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "threshold": CHAR_LEVEL,
              "channels": [disc_json(d) for d in discs]}
    return figures, params


def disc_json(disc):
    return {"route": transfer_json(disc.route), "preamp": transfer_json(disc.preamp),
            "offset": disc.offset, "trip_on": disc.trip_on, "trip_off": disc.trip_off,
            "delay_rise": disc.delay_rise, "delay_fall": disc.delay_fall,
            "noise_freq": [float(x) for x in disc.noise_freq], "noise_asd": [float(x) for x in disc.noise_asd]}


def transfer_json(transfer):
    return {"gain": float(transfer.gain), "poles": [float(p) for p in transfer.poles],
            "zeros": [float(z) for z in transfer.zeros]}


if __name__ == "__main__":
    sys.exit(main())
