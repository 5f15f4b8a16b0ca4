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
| 4 | 10 Gohm from every node to ground (rshunt) | samples 3, 16, 17 without a figure in the run of attempt 3's deck | all three converged by dynamic gmin stepping; 16 and 17 gave -1.442 and 0.400 mV; 3 stopped at a trip in channel 3's first gain stage; taken back, because trip at ss_hot then stopped at 2.45 ns (the pad's first clamp follower) | copies of those samples' decks; `signoff sim signoff/dfo.toml trip iin --samples 0` at the four corners |
| 5 | the integration instead: trapezoidal; or a 50 ps ceiling; or abstol 1e-10 A and vntol 10 uV | samples 3, 16, 17 | each option mended some samples and stopped others at a trip (trapezoidal: 3 and 17 ran, 16 lost its operating point; abstol and vntol: 3 and 16 ran, 17 stopped); 50 ps doubles the run time | copies of those samples' decks |

The whole run of attempt 3's deck (`signoff sim signoff/dfo.toml trip
--corner tt`, 30 samples) lost samples 3, 16, 17 and 27 at a trip and 29 at
its operating point ('timestep too small' at a VBIC device of a gain stage,
the hysteresis stage or the pad's first clamp follower). Which samples stop
changes with every option, so the stops are ngspice's, at the trips of a
regenerative chain, and not a property of the samples. The deck keeps
attempt 3's options; the best figure is the CI run's, listed in
signoff/pending.

