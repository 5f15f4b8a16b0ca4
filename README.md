# duct-fanout

duct-fanout is the analog input port of a multi-time-over-threshold readout chip
for the photomultipliers of a deep-sea neutrino telescope. It takes one PMT input
on an ESD-protected pad and fans it out to one discriminator (one-to-one range) or
to five (five-way range). Each discriminator is an npn13G2 differential pair with
base-current compensation, two resistive-load gain stages, a continuous-time
hysteresis stage and a level shift to 1.2 V CMOS. It is hard IP on IHP SG13G2,
for a 3.0 to 3.6 V analog supply, 1.08 to 1.32 V logic and -40 to 105 C. The
scheme follows *Multi-time-over-threshold technique for photomultiplier signal
processing: description and characterization of the SCOTT ASIC*, sections 2 to 4.

## 1. Block diagram

```
             vdda                                        thr0..thr4 (1 kohm outside)
              |                                               |
 PMT --50R--[dfo_pad]-rppd-+-[secondary clamp]                |
  1.8 V       | hv clamps  |--[route 0: one TG]-----------in0-[pair0]-[gain]-[gain]-[hyst]-[out]-- out0
  baseline,  [dfo_clamp]   |--[routes 1-4: TG-shunt-TG]---in1..4-[pair1..4] ...               -- out1..4
  pulses      |   fan-out node   \________ dfo_core: routes, parking, pairs, loads _______/
  negative   vss                    [dfo_bias: dVbe/R, op-amp, start-up] -> nb0..4, pb
   clk rst_n rng pd --[dfo_ctrl, SystemVerilog]--[kit buffers]--[16 x dfo_ls]--> 3.3 V gates
```

Every collector of the input pair and of its replica follows its own base, through
an hv PMOS follower and an hv NMOS cascode. The kit's npn13G2 shows weak avalanche
from a collector-base voltage of about 0.2 V, which moves its base current by 100 to
400 nA/V; holding Vcb near zero in both output states is what lets the steered
replica cancel the input's base current to a few nA. The replica's tail is steered
by an NMOS pair whose gates hang from diodes on its own source; a degenerated
10 uA pair driven from the first stage's outputs feeds those diodes with the
main pair's split, so the replica follows that split through the trip point
without a step (no hysteresis from the steering), and no gate level has to track
the replica's emitters over supply or temperature.

## 2. Results

The core (`dfo_core`: routes, parking switches and the five compensated
pairs) is drawn; every bench of `signoff/dfo.toml` simulates its extracted
netlist (capacitance only), and the other blocks as schematics with the
kit's wire-load estimates. signoff's own tables label these rows "on the
schematic", although its netlist folder holds the extracted core. The
figures below come from the clean-clone CI run of commit 1e56ea4, which was
cut short, marked (C), or from single `signoff sim` runs, marked (S) and
named in `doc/design_review.rst`. A dash is a run that did not finish: its
operating point did not converge, or it passed signoff's 30 minutes under
CI's load. Every unmet row stands in `signoff/pending` with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| quiet_fifth, edge errors | 0 | 0 (C) | | | | quiet |
| function_5way, edge errors | 0 | 0 (C) | 0 (C) | 0 (C) | 0 (C) | main5 |
| function_1to1, edge errors | 0 | - | - | - | - | main1 |
| power_5way, mW | <= 25 | 17.0 (C) | | | | main5 |
| bw_5way, MHz | >= 300 | 975 (C) | - | 865 (C) | - | bw |
| bw_1to1, MHz | >= 600 | 2409 (C) | - | 2072 (C) | - | bw |
| dispersion, ps | <= 700 | - (C), 562 (S) | 748 (C) | 606 (C) | 458 (C) | disp |
| iin_change, nA | <= 50 | 13.9 (S) | 36.7 (S) | 32.3 (S) | 6.8 (S) | iin |
| hysteresis, mV | <= 1.0 | - (S) | 0.37 (S) | | | trip |
| noise, uV | <= 500 | 131.8 (S) | - (S) | | | noise |
| core_bw_5way (core alone), MHz | >= 300 | | 774 (2) | | | dfo_core.toml |
| vce_max_stress, V | <= 1.5 | 1.371 (1) | - | | 1.468 (1) | stress |
| hv_vgs_max, V | <= 3.6 | 3.567 (1) | - | | 3.865 (1) | stress |

(1) Single runs on the schematic core, before it was drawn. (2) The worst
corner, from `signoff run signoff/dfo_core.toml` at commit 9e81413. The edge counts
of main5 were read from the run's edges files: its stress measures then
named inner nets of the schematic core and voided the runs, which is mended
since. The core's own row comes from `signoff run signoff/dfo_core.toml`
(DRC clean, LVS match, extracted); its planted layout fault is caught.

Untrimmed offset over 17 mismatch samples at tt that ran (an earlier layout)
had a sigma of 1.5 mV; not all 30 samples find their operating point. The
block benches at eight crossed corners are in `doc/crossed_corners.md`; no
block failed there. The model's rows and the logic's OpenROAD flow rows have
no figure yet.

Run times of single benches under CI's full load (clean-clone run of
1e56ea4), in minutes:

| bench | time |
|---|---|
| main1 | over 30 (stopped) |
| main5 | 27 to 29 |
| quiet | 22 |
| bw | 1 to 2 at tt and ss_cold; over 30 at ss_hot and ff_cold (stopped) |
| disp | 5 to 9 |
| trip, one sample | 6 to 10 |
| dfo_core.toml, whole | under 1 (alone) |

The figure `doc/quiet_tt.png` (written by `benches/plot_waves.py` from the
quiet bench at tt of an earlier CI run, schematic) shows the source EMF of
an 11 pe pulse with the five thresholds, and the five outputs: four toggle,
and out4, whose threshold lies 2 mV beyond the peak, stays low.
`doc/dfo_core_layout.png` (from `layout/plot_layout.py`) shows the drawn core.

## 3. Ports

The IP's ports, on `dfo_top`, are listed below.

| port | direction | level | meaning |
|---|---|---|---|
| pad | in | 1.8 V baseline, pulses negative | PMT input through 50 ohm |
| thr0..thr4 | in | 1.3 to 1.8 V | thresholds, through 1 kohm outside |
| out0..out4 | out | vddl CMOS | high while the input is below thr_k |
| clk | in | vddl | 50 MHz system clock |
| rst_n, rng, pd | in | vddl | reset (low), range (1 = five-way), power-down (1) |
| ready | out | vddl | the selected range is settled and enabled |
| vdda, vddl, vss | supply | 3.3 V, 1.2 V, 0 | one ground only |

## 4. Using it

Two commands do everything, from a clone on a machine with the tools below.

| command | what it does |
|---|---|
| `make waves` | runs the whole circuit (`dfo_top`, logic included) at typical in the five-way range and plots its waveforms to `build/main5_tt.png` |
| `make test` | builds the co-simulated logic, the stress measures and the drawn core, runs the tests, then `signoff run` on every configuration in `signoff/` |

`make test` is what CI runs (`.ci/run`). Outside CI, `make crossed` runs each
block's shortest bench at the crossed corners of `corners/crossed.toml`
(results in `doc/crossed_corners.md`), and `make doc/dfo_core_layout.png`
redraws the picture of the core. The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches at
  every corner and with mismatch and holds each figure to the specification. Only a
  last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic and KLayout, and the
  IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with pytest, numpy, scipy and matplotlib (`.ci/run` installs them).

## 5. Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `dfo_disc`, `dfo_analog` and `dfo_top` are hierarchy only |
| `layout/` | the Magic script that draws `dfo_core`, and the scripts that finish its GDS and draw its picture |
| `rtl/` | the sequencer, `dfo_ctrl.sv` |
| `benches/` | the ngspice decks that signoff runs, their measure lines (`*_measure.inc`), and the scripts that measure their output |
| `benches/checks/` | stand-ins of known answer that run each bench's measure lines |
| `benches/blocks/` | block-level decks used while designing |
| `corners/` | the crossed corners, outside CI |
| `signoff/` | `dfo.toml`, `dfo_core.toml` (the drawn core), the locked limits `dfo.limits.toml`, and the open items in `pending` |
| `tests/` | tests of the measures and scripts, the sequencer's bench, cases and planted faults |
| `doc/` | the design review, design failures, attempts at unmet rows, crossed corners and plots |
