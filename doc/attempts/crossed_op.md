# Whole-circuit operating point at the hot crossed corners

At sf_hot_high, fs_hot_high and ss_hot_high (3.6 V, 105 C) the whole
circuit's benches found no operating point in 11 of 48 runs of `make
crossed-whole`'s benches on commit 1463c73, and at ff_hot_low (3.0 V,
105 C) trip and recovery stopped within 25 ns of their start
(`doc/crossed_corners.md`). The locked corners are not affected. Each
attempt below was a scratch copy of a run's deck from that run, at
sf_hot_high unless marked; none changed the project.

| # | change | run | result |
|---|---|---|---|
| 1 | ngspice's transient method alone, sources ramped: `optran 0 0 0` with 1 ns steps to 1 us (500 ns ramp), 10 ns to 6 us (1 us), 1 ns to 10 us (5 us), 0.1 ns to 3 us (2 us) and 10 ns to 20 us (10 us) | iin's deck, operating point only | 'timestep too small' in all five; the method starts from zero with UIC, and a power-up from zero with UIC stopped the same way at its first step |
| 2 | source stepping alone, 50 and 300 steps (`noopiter gminsteps=0`, itl1=400) | iin's deck, operating point only | failed, then the transient method failed |
| 3 | KLU in place of Sparse 1.3 | iin's deck, operating point only | diverged (vdda's current 2e64 A) |
| 4 | the pad's twelve followers and ballasts removed; in a second copy the whole pad replaced by 42 ohm | iin's deck, operating point only | no operating point in either; the stop named the pad's bias diode xd1 in the first and the bias generator's xref.xq1 in the second |
| 5 | iin's supplies ramped from 0 over 2 us, so the run starts from an unpowered operating point | `signoff sim` of iin at sf_hot_high, fs_hot_high, ss_hot_high, tt and ss_hot | started at every corner, but stopped at the 68.5 us trip step at sf_hot_high, at 220 us at fs_hot_high and during the ramp at ss_hot; at tt no figure, as out0 and out1 never changed state, and at ss_hot_high no figure either (its log's reason was not read) |
| 6 | ff_hot_low trip: the followers' collectors tied to vdda; the collector bleed at 100 kohm instead of 50 | trip's deck | stopped at the same 2.40324 ns with the collectors at vdda, so the followers' Vce (-0.02 V there) is not the cause; with 100 kohm at 80.6 ns |

Best figure: no figure at the runs listed; the circuit itself powers up at
sf_hot_high (a copy of iin's deck with vdda and vddl ramped from 0 over
1 us settled within 1.5 us, with fan at 1.6000 V and out0 high).
