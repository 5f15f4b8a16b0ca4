# Model records at tt

Written by `python3 -m model.records` from the model bench's parameters of build/signoff/dfo.sim.model/spec/model/tt/params.json
(route and pre-amplifier poles, trip levels, delays and noise of each channel,
characterised by the bench at that corner). Channel k carries threshold k
(1/3, 2/3, 1, 3 and 8 pe). Seeded; each run gives the same tables.

## Delay against overdrive

Channel 0, steps of the source EMF from 100 mV beyond a 1.6 V threshold to Vod
across it, to out at vddl/2; out rises as the source falls. The transistors'
columns are channel 0 of build/curves/delay/spec/delay_sweep/tt/delay_sweep.txt
(doc/plots/delay_sweep.sp, the extracted core, 5 to 100 mV only).

| Vod, mV | rise, model, ps | rise, transistors, ps | fall, model, ps | fall, transistors, ps |
|---|---|---|---|---|
| 1 | 1900.1 | not run | 1841.3 | not run |
| 2 | 1732.3 | not run | 1681.4 | not run |
| 5 | 1515.3 | 1289.1 | 1469.2 | 1259.8 |
| 10 | 1354.0 | 1143.7 | 1309.4 | 1117.1 |
| 20 | 1197.3 | 1006.4 | 1153.4 | 976.0 |
| 50 | 1005.5 | 851.4 | 962.2 | 814.1 |
| 100 | 880.5 | 771.2 | 837.4 | 727.1 |

## Peak time against amplitude

Front end's share of the peak-time RMS (equation 3 on the highest threshold passed
by 5 mV), 500 noisy pulses an amplitude.

| amplitude, pe | threshold | RMS, ps | missed |
|---|---|---|---|
| 0.5 | 1/3 pe | 18.4 | 0 |
| 1 | 2/3 pe | 10.3 | 0 |
| 2 | 1 pe | 4.8 | 0 |
| 3 | 1 pe | 3.2 | 0 |
| 5 | 3 pe | 2.0 | 0 |
| 11 | 8 pe | 1.1 | 0 |
| 20 | 8 pe | 0.5 | 0 |
| 40 | 8 pe | 0.3 | 0 |
| 60 | 8 pe | 0.2 | 0 |

## Charge estimator

Q = c_Q (Q+ + Q-), calibrated on the model's noiseless pulses from 0.5 to 60 pe
(least squares in the relative error):
c_Q = 0.3625 while the top threshold's width is under 10 ns, else -1.2298 + 0.1901/ns x dt_top.
200 noisy pulses an amplitude; estimate over the true charge.

| amplitude, pe | mean | RMS | no estimate |
|---|---|---|---|
| 0.5 | 0.499 | 0.005 | 0 |
| 1 | 0.759 | 0.010 | 0 |
| 2 | 1.111 | 0.002 | 0 |
| 3 | 0.900 | 0.001 | 0 |
| 5 | 1.208 | 0.001 | 0 |
| 8 | 0.954 | 0.000 | 0 |
| 11 | 1.039 | 0.000 | 0 |
| 20 | 0.756 | 0.000 | 0 |
| 30 | 0.573 | 0.000 | 0 |
| 40 | 1.006 | 0.000 | 0 |
| 60 | 0.987 | 0.000 | 0 |
