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

Every figure below comes from the schematic (nothing is drawn yet), with the
kit's wire-load estimates, from the `signoff run signoff/dfo.toml` of a clean
clone's `.ci/run` on 2026-12-20 unless marked. A dash is a run that did not
finish: its operating point did not converge, or ngspice stopped with
'timestep too small'. Those rows and everything not built yet stand in
`signoff/pending` with their reasons.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| quiet_fifth, edge errors | 0 | 0 | | | | quiet |
| function_5way, edge errors | 0 | 0 | - | 0 | 0 | main5 |
| function_1to1, edge errors | 0 | 0 | - | 0 | 0 | main1 |
| vce_max (main5), V | <= 1.5 | 1.09 | - | 1.09 | 1.24 | main5 |
| power_5way, mW | <= 25 | 17.3 | | | | main5 |
| power_1to1, mW | <= 6 | 3.99 | | | | main1 |
| bw_5way, MHz | >= 300 | 939 | - | 755 | 1201 | bw |
| bw_1to1, MHz | >= 600 | 2886 | - | 2255 | 3803 | bw |
| dispersion, ps | <= 700 | 30.8 | 41.4 | 33.5 | 25.9 | disp |
| iin_change, nA | <= 50 | 1.61 (1) | 8.30 (1) | 0.49 (1) | 0.01 (1) | iin |
| hysteresis, mV | <= 1.0 | 0.36 (2) | - | - | 0.28 (2) | trip |
| noise, uV | <= 500 | - | 178 | 130 | 119 | noise |
| offset sigma, mV | <= 2.5 | 12 of 30 samples ran | | | | trip |
| bias_startup, ns | <= 300 | 107 | 90 | 123 | 129 | startup |
| bias_loop, deg | >= 45 | 71.7 | 73.9 | 73.4 | 69.6 | loop |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | ctrl |
| vbe_rev_max (stress), V | <= 1.0 | 0.89 | - | 0.69 | 0.71 | stress |
| vce_max_stress, V | <= 1.5 | 1.37 | - | 1.29 | 1.47 | stress |
| hv_vgs_max (stress), V | <= 3.6 | 3.78 | - | 3.44 | 4.11 | stress |
| recovery (stretch), ns | <= 2 | 0.63 | 0.77 | - | - | recovery |

(1) With the input at +-200 mV from its threshold; the same run prints
0.87 nA at +-50 mV at tt and 34 nA at ss_hot, where the main pair itself is
not fully switched. (2) Five channels five-way, the largest; the ramp adds
about 0.14 mV.

The model's rows and the logic's OpenROAD flow rows have no figure yet.

Later single-bench runs (`signoff sim`, schematic, one core each) of the
pad with its 100 kohm keeper, the operating-point start levels of the analog
fixture and the slow-off level shifter gave bw at every corner: 664 MHz
five-way and 1970 MHz one-to-one at ss_hot, and the figures above at tt,
ss_cold and ff_cold. They also measured the hbm row, now fed from the
corner's supply: 5.53 at tt (stretch, not met), and stress at tt: 3.567 V of
hv |Vgs| at most, against 3.78 V before. Their wall-clock times, with
signoff's own preparation, are listed below; the whole-circuit decks are
still far above the 5 minutes aimed at.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bw, min | 1.7 | 5.1 | 1.1 | 1.8 |
| hbm, min | 0.9 | | | |
| main5, min | 10.0 | | | |
| stress, min | 21.6 | | | 21.1 |

The figure `doc/quiet_tt.png` (written by `benches/plot_waves.py` from the
quiet bench at tt of that CI run, schematic) shows the source EMF of an 11 pe
pulse with the five thresholds, and the five outputs: four toggle, and out4,
whose threshold lies 2 mV beyond the peak, stays low.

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
