# Crossed corners

The locked corners pair slow MOS with slow passives and HBT (wcs) and fast with
fast (bcs), and tie each process to one supply and temperature. The corners
below cross them within the specification's ranges (vdda 3.0 to 3.6 V, vddl
1.08 to 1.32 V, -40 to 105 C). They are defined in `corners/crossed.toml`,
which includes `signoff/dfo.toml`, so each bench is judged against the
specification's rows where it prints their figure. `make crossed` runs each
block's shortest bench at every one of them, and `make crossed-whole` the
whole circuit's benches other than main1, main5, quiet and model; neither is
part of CI.

## 1. Corners

The crossed corners are listed below.

| corner | MOS | passives, hbt | vdda | vddl | temp |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | 3.0 V | 1.08 V | 105 C |
| ss_hot_high | ss | wcs | 3.6 V | 1.32 V | 105 C |
| sf_cold_low | sf | typical | 3.0 V | 1.08 V | -40 C |
| fs_cold_low | fs | typical | 3.0 V | 1.08 V | -40 C |
| sf_hot_high | sf | typical | 3.6 V | 1.32 V | 105 C |
| fs_hot_high | fs | typical | 3.6 V | 1.32 V | 105 C |
| ss_bcs_cold | ss | bcs | 3.0 V | 1.08 V | -40 C |
| ff_wcs_cold | ff | wcs | 3.6 V | 1.32 V | -40 C |

## 2. Benches

Each block is run through its shortest bench, and the whole circuit
(dfo_analog with the drawn, extracted core) through six of its benches.

| block | bench | what it shows |
|---|---|---|
| dfo_ls | `benches/blocks/ls_check.sp` | flips at the corner's vddl with 250 fF loads, delays, static current, trip level |
| dfo_gain, dfo_hyst, dfo_out | `benches/blocks/disc_trip.sp` | trip levels and hysteresis of one chain on a slow triangle |
| dfo_pad, dfo_clamp | `benches/blocks/bias_padpulse.sp` | fan-out node and device stress under 10, 30 and 100 pe |
| dfo_bias, dfo_clamp | `benches/startup.sp`, `benches/loop.sp` | start-up after a 20 us ramp (bias_startup row), phase margin (bias_loop row) |
| dfo_core | `benches/core_bw.sp` | worst five-way route of the drawn, extracted core |
| dfo_analog | `benches/iin.sp`, `bw.sp`, `disp.sp`, `trip.sp`, `recovery.sp`, `noise.sp` (`make crossed-whole`, one sample each) | the rows iin_change, iin_change_swept, bw_5way, bw_1to1, dispersion, hysteresis, offset (one sample), recovery and noise |

## 3. Results

All figures below come from runs of commit 1463c73, the drawn core
extracted: `make crossed` for the block benches, and `signoff sim
corners/crossed.toml` of iin, of bw, and of disp, trip, recovery and noise
with `--samples 0` for the whole circuit (the commands that `make
crossed-whole` now runs in one). "none" marks a run that gave no figure.

### 3.1 Blocks

Every block bench ran to its end at every corner, and no block missed a
row. The level shifter must flip at every corner (level errors 0 at all
eight) with its trip level below vddl; the pad must hold the fan-out node at
0.3 V or more under 100 pe, with no hv oxide over 3.6 V and no npn over
1.5 V of Vce or 1.0 V of reverse Vbe. The chain's hysteresis is that of
the chain alone, referred to its stand-in input pair, ramp included.

| corner | shifter delay, ns | flip margin, V | shifter static current, nA | chain hysteresis, mV | chain offset, mV | bias start-up, ns | loop phase margin, deg |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 2.85 | 0.32 | 29.5 | 0.094 | -0.002 | 94 | 70.2 |
| ss_hot_high | 3.09 | 0.43 | 0.7 | 0.107 | 0.001 | 92 | 74.0 |
| sf_cold_low | 1.99 | 0.41 | 0.1 | 0.086 | -0.001 | 118 | 71.6 |
| fs_cold_low | 2.00 | 0.48 | 0.1 | 0.086 | -0.002 | 117 | 71.6 |
| sf_hot_high | 2.80 | 0.35 | 10.2 | 0.102 | 0.001 | 102 | 72.2 |
| fs_hot_high | 2.84 | 0.43 | 6.4 | 0.102 | 0.000 | 101 | 72.2 |
| ss_bcs_cold | 2.25 | 0.46 | 0.0 | 0.091 | -0.043 | 107 | 71.2 |
| ff_wcs_cold | 1.66 | 0.46 | 0.7 | 0.081 | 0.003 | 142 | 72.0 |

| corner | fan at 100 pe, V | pad hv oxide, V | pad npn Vce, V | pad npn reverse Vbe, V | vb at its lowest, V | core bandwidth, MHz |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.42 | 2.41 | 0.79 | 0.38 | 1.38 | 964 |
| ss_hot_high | 0.46 | 2.75 | 0.90 | 0.24 | 1.46 | 881 |
| sf_cold_low | 0.52 | 2.61 | 0.81 | 0.14 | 1.64 | 1034 |
| fs_cold_low | 0.53 | 2.60 | 0.81 | 0.14 | 1.64 | 1021 |
| sf_hot_high | 0.51 | 2.68 | 0.90 | 0.22 | 1.51 | 975 |
| fs_hot_high | 0.56 | 2.69 | 0.94 | 0.17 | 1.56 | 968 |
| ss_bcs_cold | 0.54 | 2.55 | 0.81 | 0.12 | 1.66 | 964 |
| ff_wcs_cold | 0.53 | 2.81 | 1.01 | 0.11 | 1.66 | 1179 |

### 3.2 Whole circuit

| corner | iin change, nA | swept states, nA | quiescent pair, nA | bw five-way, MHz | bw one-to-one, MHz | dispersion, ps | hysteresis, mV | offset, mV | recovery, ns | noise, uV |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 30.7 | 29.0 | 30.7 | 803 | 2221 | 546.9 | none | none | none | 157 |
| ss_hot_high | 80.9 | 80.9 | 67.1 | none | none | 662.8 | 0.335 | -0.079 | none | 151 |
| sf_cold_low | 14.9 | 14.9 | 12.3 | 982 | 2558 | 528.5 | 0.278 | -0.029 | 0.722 | 118 |
| fs_cold_low | 14.2 | 14.2 | 13.2 | 986 | 2503 | 528.9 | 0.279 | -0.033 | 0.713 | 116 |
| sf_hot_high | none | none | none | none | none | none | none | none | none | none |
| fs_hot_high | none | none | none | 964 | 2304 | 580.3 | none | none | 0.671 | none |
| ss_bcs_cold | 9.7 | 9.0 | 9.7 | 948 | 2286 | 510.7 | 0.291 | -0.046 | 0.663 | 122 |
| ff_wcs_cold | 21.6 | 17.8 | 21.6 | 1122 | 3005 | 524.3 | 0.266 | -0.038 | 0.745 | 110 |

Every figure printed meets its row except the input current change at
ss_hot_high: 80.9 nA against 50 nA, between states 29 mV either side of
the threshold, as at ss_hot (the replica's steering in triode; listed with
iin_change_swept in `signoff/pending`).

13 of the 48 whole-circuit runs gave no figure, all at 105 C and none at
-40 C. At sf_hot_high, fs_hot_high and ss_hot_high (3.6 V) ngspice found no
operating point: gmin and source stepping failed, and its transient method
stopped with 'timestep too small'. At ff_hot_low (3.0 V) trip and
recovery found it and stopped within 25 ns ('timestep too small', at 2.4
and 21.6 ns). Every such stop names the pad's first clamp follower,
xpad.xq0, as the device that did not converge; with the followers' collectors
tied to vdda (a scratch copy of trip's ff_hot_low deck) trip stopped at the
same 2.40324 ns, and with the followers removed from an operating point
deck the stop named another npn, so the name marks the first npn13G2 of
the netlist, not a fault of that device. The circuit itself starts at
sf_hot_high: a scratch copy of iin's deck with vdda and vddl ramped from 0
over 1 us settled within 1.5 us to fan 1.6000 V, vb 1.578 V, out0 high
above the input and 1.572 mA from vdda. The attempts to give the benches
an operating point there are in `doc/attempts/crossed_op.md`; the missing
figures stand in `signoff/pending` under crossed_corners.
