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
the replica's emitters over supply or temperature. Each replica collector has a
10 uA keeper to ground, so its cascode stays on when a 100 pe pulse pulls the
input too low for the replica to carry its tail, and the collector follows its
gate down instead of staying high while the starved tail drags the emitter down.

## 2. Results

The core (`dfo_core`: routes, parking switches and the five compensated
pairs) is drawn; every bench of `signoff/dfo.toml` simulates Magic's
extraction of it (capacitance only) as `layout/reduce.py` leaves it: MOS
fingers merged into one device each, all-vss dummies and floating metal
removed (the latter exactly, by the Schur complement of the capacitance
matrix), every capacitor between nets kept. The other blocks run as
schematics with the kit's wire-load estimates. signoff's own tables label
these rows "on the schematic", although its netlist folder holds the
extracted core. No figure comes from the model, which is not built yet.
The figures below come from the clean-clone CI run (`CI=true bash .ci/run`,
empty HOME) of commit a4eaeb0, whose verdict was SIGNOFF FAIL. A figure marked
(v) was printed by a run that signoff voided; an empty cell is a corner the
row does not name. Every unmet row stands in `signoff/pending` with its
reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench | from |
|---|---|---|---|---|---|---|---|
| quiet_fifth, edge errors | 0 | 0 |  |  |  | quiet | CI run of a4eaeb0; extracted core, other blocks schematic |
| function_5way, edge errors | 0 | 0 | 0 | 0 | 0 | main5 | CI run of a4eaeb0; extracted core, other blocks schematic |
| function_1to1, edge errors | 0 | 0 | 0 | 0 | 0 | main1 | CI run of a4eaeb0; extracted core, other blocks schematic |
| power_5way, mW | <= 25 | 17.5 |  |  |  | main5 | CI run of a4eaeb0; extracted core, other blocks schematic |
| power_1to1, mW | <= 6 | 4.15 |  |  |  | main1 | CI run of a4eaeb0; extracted core, other blocks schematic |
| vce_max (five-way run), V | <= 1.5 | 1.086 | 1.054 | 1.059 | 1.224 | main5 | CI run of a4eaeb0; extracted core, other blocks schematic |
| bw_5way, MHz | >= 300 | 982 (v) | 713 (v) | 874 (v) | 1219 (v) | bw | CI run of a4eaeb0; extracted core, other blocks schematic |
| bw_1to1, MHz | >= 600 | 2480 (v) | 1639 (v) | 2197 (v) | 1307 (v) | bw | CI run of a4eaeb0; extracted core, other blocks schematic |
| dispersion, ps | <= 700 | 547 | 735 | 603 | 439 | disp | CI run of a4eaeb0; extracted core, other blocks schematic |
| iin_change, nA | <= 50 | 14.0 | 36.9 | 28.2 | 15.1 | iin | CI run of a4eaeb0; extracted core, other blocks schematic |
| hysteresis, mV | <= 1.0 | 0.28 | 0.37 | 0.32 | 0.22 | trip | CI run of a4eaeb0; extracted core, other blocks schematic |
| noise, uV | <= 500 | 132.4 | 157.6 | 117.4 | 112.3 | noise | CI run of a4eaeb0; extracted core, other blocks schematic |
| bias_startup, ns | <= 300 | 107 | 90 | 123 | 129 | startup | CI run of a4eaeb0; extracted core, other blocks schematic |
| bias_loop, deg | >= 45 | 71.7 | 73.9 | 73.4 | 69.6 | loop | CI run of a4eaeb0; extracted core, other blocks schematic |
| vbe_rev_max, V | <= 1.0 | 0.562 | 0.795 | 0.830 | 0.365 | stress | CI run of a4eaeb0; extracted core, other blocks schematic |
| vce_max_stress, V | <= 1.5 | 1.091 | 1.057 | 1.061 | 1.238 | stress | CI run of a4eaeb0; extracted core, other blocks schematic |
| hv_vgs_max, V | <= 3.6 | 3.653 | 3.310 | 3.320 | 3.976 | stress | CI run of a4eaeb0; extracted core, other blocks schematic |
| recovery (stretch), ns | <= 2 | 0.68 | 0.82 | 0.82 | 0.59 | recovery | CI run of a4eaeb0; extracted core, other blocks schematic |
| hbm (stretch), stress ratio | <= 1 | 5.53 | 7.03 | 6.64 | 5.36 | hbm | CI run of a4eaeb0; extracted core, other blocks schematic |
| offset_sigma, mV | <= 2.5 | 1.73 over 25 of 30 samples | | | | trip | CI run of a4eaeb0; extracted core, other blocks schematic |
| peak_time_rms, ps | <= 250 | 10.5 | 12.7 | 9.5 | 9.1 | model | the model, characterised at each corner in `signoff sim` runs (3) |
| model_agreement, ps | <= 150 | 13.7 | 20.8 | 17.0 | 22.8 | model | the model against transistors in `signoff sim` runs (3); extracted core, other blocks schematic |

The whole-circuit decks (main1, main5, quiet, stress) start unpowered:
supplies, source and thresholds rise in 20 ns under reset. The other
benches start from ngspice's operating point with the pad's nodes started
near their own levels (benches/analog_fixture.inc). Where gmin and source
stepping fail, bw, trip, disp, noise and recovery fall back on ngspice's
transient method, which signoff notes; bw and trip ramp the sources over
500 ns and settle 500 ns more. iin starts both of its runs from the
five-way operating point and takes the one-to-one control word at 2 ns.
Samples 6, 11, 17, 21 and 28 of the 30 mismatch samples gave no figure:
their operating point failed, or the run stopped at a trip ('timestep too small'
at a VBIC device of a gain stage, the hysteresis stage or the pad's first
clamp follower); which samples stop changes with every integration option
tried (`doc/attempts/offset_sigma.md`). The planted replica_polarity fault
is caught at every corner. The hbm stretch row runs at every corner and is
missed by a factor of 5 to 7 (`doc/failures.md`); three attempts at it, the
best 1.117 at ff_cold and not kept because bw then found no operating point
at ss_hot, are in `doc/attempts/hbm.md`. The block benches at
eight crossed corners are in `doc/crossed_corners.md`; no block failed
there. (3) One `signoff sim signoff/dfo.toml model` run at each corner
(tt of commit 73dba02, the others of commit 4d16f19; section 2.1); these
rows have not yet been through a CI run.

That run failed sign-off at one point: bw's one-to-one run at ff_cold found
no operating point, and the deck printed the five-way route 0's figure as
bw_1to1 (1307 MHz), which signoff voided. The deck now prints no figure
without its own analysis, and the fixture no longer starts the clamp
collectors at a set level; with both, bw at ff_cold gave 1219 MHz five-way
and 3214 MHz one-to-one (`signoff sim signoff/dfo.toml bw` on commit
ca25d91). The CI run took 67.5 minutes with other simulations sharing the
machine; the 45 minutes aimed at are not met.

Each bench's longest run in that CI run (minutes, on 8 cores shared with
other work, so longer than on an idle machine):

| bench | runs | longest |
|---|---|---|
| bw | 4 | 11.8 |
| disp | 4 | 5.4 |
| hbm | 4 | 1.2 |
| iin | 4 | 4.9 |
| loop | 4 | 0.0 |
| main1 | 4 | 7.4 |
| main5 | 4 | 7.2 |
| noise | 4 | 4.0 |
| quiet | 1 | 5.4 |
| recovery | 4 | 5.7 |
| startup | 4 | 1.1 |
| stress | 4 | 15.8 |
| trip | 34 | 8.6 |

The figure `doc/quiet_tt.png` (written by `benches/plot_waves.py` from the
quiet bench at tt of an earlier CI run, schematic) shows the source EMF of
an 11 pe pulse with the five thresholds, and the five outputs: four toggle,
and out4, whose threshold lies 2 mV beyond the peak, stays low.
`doc/dfo_core_layout.png` (from `layout/plot_layout.py`) shows the drawn core.

### 2.1 Model

`model/` is a behavioural model of each route and discriminator, for the
records that are too long for transistors. A channel is the route from the
source EMF to in_k (real poles fitted to its .ac response), a linear
pre-amplifier from in_k to the second gain stage's output (gain and poles
fitted to the .ac response of the input pair and both gain stages), an
offset (from the operating point at the trip), two trip levels on the
pre-amplifier's output, a fixed delay to each output edge, and Gaussian
noise shaped by the .noise spectrum of the pre-amplifier's output. Edges
come from the crossings of the pre-amplifier's output, so delay against
overdrive follows for ramps as well as steps. The peak time comes from the
time over the highest threshold that the noiseless pulse passes by 5 mV
(*Multi-time-over-threshold technique for photomultiplier signal
processing: description and characterization of the SCOTT ASIC*, section
4.3, equation 3), and the charge from the Q+ and Q- sums (equations 5 to
7).

The command bench `model` characterises the model at its corner in its
own decks, written in its run folder: dfo_analog in the five-way range
with every threshold at 1 pe and the source 0.5 mV beyond it (operating
point and .ac of every route and pre-amplifier in one deck, .noise of
routes 0 and 4 in a deck each), and one discriminator chain with the
bias generator, driven at the input pair's outputs (a slow triangle for
the trip levels, steps of the pair's full swing for the delays). In the
same run it simulates dfo_analog on a 3 pe pulse with the 1 pe threshold
on channels 0 and 4, and prints the
largest difference between the model's and the transistors' width over
that threshold (`tot_error_ps`). It then runs 1000 seeded 1 pe pulses
through each channel and prints the largest RMS of the peak-time estimate
(`peak_rms_ps`). Its decks run two at a time, each as soon as a slot is
free and what it needs is there (the chain deck waits for the operating
point); where the 3 pe deck finds no operating point in 1 ns steps, it
runs again in 100 ps steps. The figures below come from one `signoff sim
signoff/dfo.toml model` run at each corner (extracted core, other blocks
schematic): tt of commit 73dba02, the others of commit 4d16f19. The two
differ only in the 3 pe deck's operating-point steps: 100 ps at once in
73dba02; 1 ns, then 100 ps where those fail, in 4d16f19. At tt the 1 ns
deck (the `make model-records` run of commit 972a19f) gave every figure
of the 73dba02 run to the last digit printed.

The figures of the model bench at each corner are listed below.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak_rms_ps, worst of five channels (limit 250) | 10.5 | 12.7 | 9.5 | 9.1 |
| tot_error_ps, worst of channels 0 and 4 (limit 150) | 13.7 | 20.8 | 17.0 | 22.8 |
| width over 1 pe of 3 pe, channel 0, transistors / model, ns | 8.631 / 8.618 | 8.596 / 8.575 | 8.577 / 8.560 | 8.642 / 8.636 |
| width over 1 pe of 3 pe, channel 4, transistors / model, ns | 8.632 / 8.627 | 8.623 / 8.620 | 8.573 / 8.569 | 8.639 / 8.616 |
| noise_uv, channel 0, 1 kHz to 1 GHz at the source | 119 | 140 | 106 | 103 |
| offset_mv, channel 0, at the source | -0.033 | 0.001 | 0.013 | 0.023 |
| hyst_mv, from the chain's trip levels, at the source | 0.075 | 0.096 | 0.071 | 0.061 |
| delay_rise_ps / delay_fall_ps, trip to out at vddl/2 | 410 / 367 | 533 / 433 | 585 / 475 | 352 / 330 |
| run time of `signoff sim`, minutes | about 3.3 | 6.9 | 3.6 | 3.4 |

The tt run is the one `make model-curve CORNER=tt` started (4.2 minutes
with the plot); the other three ran in a copy of commit 4d16f19. At ss_hot
the 3 pe deck finds no operating point in 1 ns steps and runs again in
100 ps steps (`doc/failures.md`); commit 73dba02, which took 100 ps steps
at once, gave the same figures there. The model's hysteresis comes from the
chain alone; the trip bench's figure (0.28 mV at tt) also holds about
0.14 mV from the output delay on its ramp, and any hysteresis at the input
pair, which the chain deck cannot see.

`make model-records CORNER=tt` runs the bench and `doc/plots/delay_sweep.sp`
at tt and writes the long records (the model's delay against overdrive
beside the transistors', peak-time RMS against amplitude, the charge
estimator from 0.5 to 60 pe) in `doc/model_records_tt.md` (run of commit
972a19f). Two things stand out there.

The model's delay is longer than the transistors' at every overdrive of
the sweep: channel 0's rising output takes 880 ps against 771 ps at 100 mV
and 1515 ps against 1289 ps at 5 mV, so the model's spread from 100 to
5 mV is 635 ps against the transistors' 518 ps (falling output: 632 against
533 ps). The model's pre-amplifier is linear from in_k to the second
gain stage, so it keeps the whole memory of the 100 mV on the other side
of the threshold, where the input pair and both gain stages of the
transistors limit, one after another. One tanh limit in front of the
model's pre-amplifier, tried in a scratch script on the tt parameters,
shortens the 5 mV delay by only 40 to 130 ps and the 100 mV delay by 30 to
55 ps for limits of 52 to 10 mV at the source: a faithful model limits
each stage at its own swing after its own poles, which needs the .ac
response of each stage (a1, g1) and each stage's swing, which the bench
does not characterise yet. The gap is left standing. It moves both edges
of a pulse by about the same time, so it shows little in the widths that
model_agreement compares, and not in the peak-time RMS.

The charge estimator follows equations 5 to 7 as printed, with the
thresholds indexed from 0: a_0 dt_0 is the lowest threshold times its own
width, the rectangle between the baseline and a_0, and the printed N = N_k
case is the top threshold reached, whose last Q+ term is a_top dt_top
(tests/test_model.py computes both cases by hand from written-down
crossings). c_Q is one constant while the time over the 8 pe threshold is
under 10 ns and a line in that time above, both fitted in the relative
error on the model's noiseless pulses from 0.5 to 60 pe. On this one
pulse shape it reads 0.50 to 1.21 times the true charge at the records'
eleven amplitudes (0.50 to 1.27 on the finer sweep of the datasheet's
section 5.5; 0.64 to 1.56 with the earlier fit in Q itself), far from the
paper's 15 % up to 40 pe and 20 % up to 60 pe. That is the shape, not the
fit: with ideal crossings, (Q+ + Q-)/Q alone varies by a factor of 2.6
from 0.5 to 34 pe (the constant's range), because the last Q+ term, the
next threshold times the time over the highest one reached, overshoots most
just past a threshold (thresholds 1/3, 2/3, 1, 3 and 8 pe), so no single
c_Q errs by less than 44 % there. The paper fitted c_Q over measured
pulses of many shapes (its t_R spreads by 2 ns RMS). The estimator is not
tuned to the paper's figure.

The planted fault `disc_wire_load` (the input pair's output wire loads
entered as 1 pF) is caught at every corner: tot_error_ps = 208 at tt, 203
at ss_hot, 358 at ss_cold and 210 at ff_cold, one `signoff sim` run of the
bench of commit 4d16f19 on a patched copy at each corner. The bench of
commit 730bfd5 gave the same figures at ss_hot, ss_cold and ff_cold.

Run time at tt, as the bench logs it (seconds; the machine was shared
with other simulations both times, at a load of 8 to 11 on 8 cores, so a
figure moves by a fifth from run to run):

| part | commit 730bfd5 | commit 73dba02 |
|---|---|---|
| analog deck | 147: operating point, .ac and both .noise | 76: operating point and .ac |
| .noise decks, routes 0 and 4 | in the analog deck | 44 and 44, in the first free slots |
| compare deck (3 pe) | 147, beside analog | 121, beside analog and chain |
| chain deck | 40, after both | 48, after analog, beside compare |
| peak sets, five channels of 1000 pulses | 19.5 (timed alone) | 6 |
| bench, first deck to parameters | about 210 | 177 |
| `signoff sim` | 221 | about 200 |

The peak sets draw each pulse's start and noise from the same seeded
stream in the same order as before, and shape, filter and compare 250
pulses at a time as rows of numpy arrays; every figure of the tt run is
the same to the last digit printed (tests/test_model.py compares the
batches with one pulse at a time). The decks hold the same lines as
before, the .noise runs now in decks of their own, each starting from the
circuit as loaded, as the `reset` before each .noise did. At ss_hot the
run is longer: the 3 pe deck's operating point fails in 1 ns steps after
99 s and the deck runs again in 100 ps steps for 258 s, so `signoff sim`
took 6.9 minutes there (commit 4d16f19), where the bench of commit 730bfd5
stopped with no figure.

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

`make test` is what CI runs (`.ci/run`, which then prints `signoff/pending`,
its own time and, last, each configuration's verdict). Outside CI, `make crossed` runs each
block's shortest bench at the crossed corners of `corners/crossed.toml`
(results in `doc/crossed_corners.md`), `make doc/dfo_core_layout.png`
redraws the picture of the core, `make model-records CORNER=tt` runs the
model bench at that corner and then the model's long records
(`doc/model_records_tt.md`), and `make curves` (with
`CURVE_CORNERS=tt,ss_hot,...`) and `make offset TRIP=folder` redraw the
datasheet's curves (`doc/datasheet.md`, section 5). The project needs:

- `signoff`, the sign-off command installed on the machine. It runs the benches at
  every corner and with mismatch and holds each figure to the specification. Only a
  last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic and KLayout, and the
  IHP SG13G2 kit under `$PDK_ROOT`; OpenROAD-flow-scripts under `$FLOW_HOME` for
  the sequencer's flow (`make flow`).
- Python 3 with pytest, numpy, scipy and matplotlib (`.ci/run` installs them).

## 5. Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `dfo_disc`, `dfo_analog` and `dfo_top` are hierarchy only |
| `layout/` | the Magic script that draws `dfo_core`, and the scripts that finish its GDS and draw its picture |
| `rtl/` | the sequencer, `dfo_ctrl.sv` |
| `flow/` | the sequencer's settings, constraints and script for the kit's stock OpenROAD flow, and the reader of its reports |
| `benches/` | the ngspice decks that signoff runs, their measure lines (`*_measure.inc`), and the scripts that measure their output |
| `benches/checks/` | stand-ins of known answer that run each bench's measure lines |
| `benches/blocks/` | block-level decks used while designing |
| `corners/` | the crossed corners, outside CI |
| `signoff/` | `dfo.toml`, `dfo_core.toml` (the drawn core), the locked limits `dfo.limits.toml`, and the open items in `pending` |
| `model/` | the Python model of routes and discriminators, its estimators and its command bench |
| `tests/` | tests of the measures, scripts and model, the sequencer's bench, cases and planted faults |
| `doc/` | the datasheet (`datasheet.md`), the design review, design failures, attempts at unmet rows, crossed corners and plots |
| `doc/plots/` | the scripts and decks that draw the datasheet's curves (`make curves`, `make offset`) |

`make flow`, the flow bench, takes `dfo_ctrl` through the stock ORFS flow at
`$FLOW_HOME` (ihp-sg13g2, 20 ns clock) in `build/flow`. Timing is judged at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % early and
late derates on cells and nets. `flow/flow_figures.py` prints route_violations,
setup_slack_ns and hold_slack_ns (the worse corner of each) from the routing log,
its DRC report and the per-corner report that `flow/corners.tcl` writes at the
end of the flow, and prints nothing if any is missing or unreadable. Its
`signoff sim signoff/dfo.toml flow` run gave 0, 14.965 ns (slow) and 0.1164 ns
(fast) in 4.7 minutes on 2 threads. The flow's `make lvs` fails as installed and
is not run, nor is a KLayout DRC of the final GDS. `doc/dfo_ctrl_layout.png`
(`make doc/dfo_ctrl_layout.png`) shows the routed block of that run.
