# Crossed corners

The locked corners pair slow MOS with slow passives and HBT (wcs) and fast with
fast (bcs), and tie each process to one supply and temperature. The corners
below cross them within the specification's ranges (vdda 3.0 to 3.6 V, vddl
1.08 to 1.32 V, -40 to 105 C). They are defined in `corners/crossed.toml`,
which includes `signoff/dfo.toml`, so each bench is judged against the
specification's rows where it prints their figure. `make crossed` runs each
block's shortest bench at every one of them; it is not part of CI.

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

Each block is run through its shortest bench.

| block | bench | what it shows |
|---|---|---|
| dfo_ls | `benches/blocks/ls_check.sp` | flips at the corner's vddl with 250 fF loads, delays, static current, trip level |
| dfo_gain, dfo_hyst, dfo_out | `benches/blocks/disc_trip.sp` | trip levels and hysteresis of one chain on a slow triangle |
| dfo_pad, dfo_clamp | `benches/blocks/bias_padpulse.sp` | fan-out node and device stress under 10, 30 and 100 pe |
| dfo_bias, dfo_clamp | `benches/startup.sp`, `benches/loop.sp` | start-up after a 20 us ramp (bias_startup row), phase margin (bias_loop row) |
| dfo_core | `benches/core_bw.sp` | worst five-way route of the drawn, extracted core |
| dfo_analog | `benches/iin.sp`, at ss_hot_high only (`make crossed-iin`) | input current change between output states, both ranges |

## 3. Results

Two runs of `signoff sim corners/crossed.toml` made the figures below, one
for disc_trip, startup and loop (commit b8e470f; the pad then had its
1 Mohm keeper) and one for ls_check, padpulse and core_bw (commit 31f1e24,
the core as drawn there). Every bench ran to its end at every corner, and
no block failed, so no project row was added.

The figures of the first run are listed below.

| corner | chain hysteresis, mV | chain offset, mV | bias start-up, ns | loop phase margin, deg |
|---|---|---|---|---|
| ff_hot_low | 0.094 | -0.002 | 94 | 70.2 |
| ss_hot_high | 0.107 | 0.001 | 92 | 74.0 |
| sf_cold_low | 0.086 | -0.001 | 118 | 71.6 |
| fs_cold_low | 0.086 | -0.002 | 117 | 71.6 |
| sf_hot_high | 0.102 | 0.001 | 102 | 72.2 |
| fs_hot_high | 0.102 | 0.000 | 101 | 72.2 |
| ss_bcs_cold | 0.091 | -0.043 | 107 | 71.2 |
| ff_wcs_cold | 0.081 | 0.003 | 142 | 72.0 |

The bias rows hold at every crossed corner (start-up 300 ns or less, phase
margin 45 deg or more). The hysteresis is that of the chain alone, referred
to its stand-in input pair, ramp included.

The figures of the second run are listed below. The level shifter must flip
at every corner (level errors 0) with its trip level below vddl. The pad must
hold the fan-out node at 0.3 V or more under 100 pe, with no hv oxide over
3.6 V and no npn over 1.5 V of Vce or 1.0 V of reverse Vbe.

| corner | shifter delay, ns | shifter flip margin, V | fan at 100 pe, V | pad hv oxide, V | pad npn Vce, V | pad npn reverse Vbe, V | core bandwidth, MHz |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 2.85 | 0.32 | 0.41 | 2.40 | 0.84 | 0.38 | 983 |
| ss_hot_high | 3.09 | 0.43 | 0.37 | 2.71 | 1.00 | 0.41 | 911 |
| sf_cold_low | 1.99 | 0.41 | 0.52 | 2.61 | 0.81 | 0.14 | 1067 |
| fs_cold_low | 2.00 | 0.48 | 0.53 | 2.60 | 0.81 | 0.14 | 1054 |
| sf_hot_high | 2.80 | 0.35 | 0.41 | 2.64 | 1.01 | 0.37 | 1005 |
| fs_hot_high | 2.84 | 0.43 | 0.42 | 2.64 | 1.07 | 0.37 | 998 |
| ss_bcs_cold | 2.25 | 0.46 | 0.53 | 2.55 | 0.81 | 0.12 | 992 |
| ff_wcs_cold | 1.66 | 0.46 | 0.53 | 2.81 | 1.04 | 0.11 | 1218 |

A third run (`signoff sim corners/crossed.toml padpulse startup`, on the
pad of commit 90fb731 with its vb start-up follower and its 50 kohm
collector bleed) repeated the pad's and the bias generator's benches. Its
figures are listed below. The pad holds fan higher under 100 pe than in the
second run (0.46 V against 0.37 V at ss_hot_high); the cause was not
simulated apart, but the start-up follower conducts whenever vb falls below
2/3 vdda less its Vth, as it can under a large pulse.

| corner | fan at 100 pe, V | pad hv oxide, V | pad npn Vce, V | pad npn reverse Vbe, V | vb at its lowest, V | bias start-up, ns |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.42 | 2.41 | 0.79 | 0.38 | 1.38 | 94 |
| ss_hot_high | 0.46 | 2.75 | 0.90 | 0.24 | 1.46 | 92 |
| sf_cold_low | 0.52 | 2.61 | 0.81 | 0.14 | 1.64 | 118 |
| fs_cold_low | 0.53 | 2.60 | 0.81 | 0.14 | 1.64 | 117 |
| sf_hot_high | 0.51 | 2.68 | 0.90 | 0.22 | 1.51 | 102 |
| fs_hot_high | 0.56 | 2.69 | 0.94 | 0.17 | 1.56 | 101 |
| ss_bcs_cold | 0.54 | 2.55 | 0.81 | 0.12 | 1.66 | 107 |
| ff_wcs_cold | 0.53 | 2.81 | 1.01 | 0.11 | 1.66 | 142 |

A fourth run (`make crossed-iin`, commit cd4c62c, the drawn core extracted)
ran the iin bench at ss_hot_high, where slow devices meet the highest
supply. The row iin_change misses there, as at ss_hot. Its figures are
listed below.

| corner | route | change, nA | high state, mV | low state, mV | quiescent change, nA | static current, nA |
|---|---|---|---|---|---|---|
| ss_hot_high | 1, five-way | 80.9 | +29 | -29 |  |  |
| ss_hot_high | 0, one-to-one | 80.9 | +30 | -28 | 67.1 | 648.6 |

The two passes agreed within 0.85 nA at every judged threshold, and six
thresholds of each route were left out as unsettled. The other
whole-circuit benches (main5, main1, bw, disp, trip) were not run at these
corners, nor iin at the seven others.
