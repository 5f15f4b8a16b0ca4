# Offset attempts (offset_sigma)

The offset_sigma row (2.5 mV at most, over 30 mismatch samples at tt) needs
every sample of `benches/trip.sp` to run to its end. The circuit's offset
itself is well inside the row (1.45 mV over 26 samples in the CI run of
ee25537); what failed were ngspice's operating point and, for some
samples, its time step at a trip. Each attempt names its run.

| # | change | before | after | run |
|---|---|---|---|---|
| 1 | EMF starts 0.5 mV below the threshold; transient method bounded to one 1 ns step | 18 of 30 samples without a figure | 4 of 30 without an operating point (seeds 2, 10, 16, 20); sigma 1.45 mV over 26 | clean-clone CI run of ee25537 |
| 2 | pad start levels at the input's own 1.6 V (fixture vin); 50 kohm bleed on the clamp collectors | 4 of 30 | op-only copies of seeds 2, 10, 16, 20 and 3 converged; the whole run still lost samples 8, 16, 23 (operating point) and 6 (stopped at a trip) | `signoff sim signoff/dfo.toml trip --corner tt`, stopped after 27 samples |
| 3 | trtol at its default; where the operating point fails, the transient method ramps the sources over 500 ns and settles 500 ns more | samples 6 and 8 without a figure | sample 6: 0.853 mV, sample 8: -0.052 mV (-0.0519 with a 1 us ramp and 1 us settle); sample 1 moved by 0.75 uV, the nominal run by 0.7 uV | copies of those runs' decks, and `signoff sim signoff/dfo.toml trip --corner tt --samples 2` |
