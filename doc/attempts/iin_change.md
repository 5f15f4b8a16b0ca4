# Input current change attempts

The row iin_change (50 nA at most, every corner) and the project row
iin_change_swept are judged by the iin bench over every static state from
+200 to -200 mV about the input, in 1 mV steps within +-90 mV, on route 0
(one-to-one) and route 1 (five-way). With the circuit as kept the change
is 65.3 nA at ss_hot, between states about 27 mV either side of the
threshold: the replica's steering devices xms3 and xms4 sit in deep
triode (Vds 0.08 V at ss_hot), so the replica's split follows the
emitters' levels as well as the drive pair's split, and lags the main
pair's through the trip.

Each attempt below changed `dfo_core_pair`; attempts 1, 3 and 4 were drawn
in the core as well. None was kept. Figures marked "pair alone" come from `dfo_core_pair` with ideal
PTAT bias units, as in `benches/blocks/core_iin.sp`, swept by a .dc of the
threshold from -80 to +80 mV about a 1.6 V input in 1 mV steps
(reltol=1e-7, vntol=1e-9; with reltol=1e-5 alternate points at ss_cold
were 500 nA off), as the largest change between a point with a1p above
a1n and one below. The others are `signoff sim signoff/dfo.toml` runs on
the drawn, extracted core with the iin bench of commit 251a624.

| # | change | before | after | why not kept |
|---|---|---|---|---|
| 1 | One finger in sixteen of each main cascode as a slice; PMOS mirrors feed two NMOS diodes on the main tail's node et, below a 1.2 kohm rppd from the emitters; a steering pair of 16 times the diodes' size on a 16-unit replica tail repeats the diodes' ratio (a Gilbert gain cell) in saturation | pair alone: 65.7 nA at ss_hot, 83.4 at ss, 3.6 V, 105 C | pair alone: 19.1 and 16.3 nA; iin: 6.9 nA at tt, 20.1 at ss_hot, 5.8 at ss_cold | iin found no operating point at ff_cold; the quiescent change (1/3 pe threshold, baseline against an 11 pe peak) grew from 26.3, 59.0 and 15.5 nA to 60.5, 65.6 and 102.1 nA at tt, ss_hot and ss_cold |
| 2 | As 1, with slices of one in eight and a second mirror leg into the replica's tail node, so the slices' accuracy cannot unbalance the tails; for a faster turn-off | pair alone: 19.1 nA at ss_hot | pair alone: 31.6 nA at ss_hot (37.2 at a 1.787 V input) | larger static change, although it settled faster: after a 400 mV threshold step within 10 nA in 52 ns (ss_hot) and 65 ns (ss_cold) against 87 and 90 ns, pair alone |
| 3 | As 1, with a 0.1 uA sink on each diode's gate and a 0.1 uA bleed on each replica emitter | iin: quiescent 65.6 nA at ss_hot | iin: 15.0 nA at ss_hot, quiescent 37.0 | iin found no operating point at tt and ff_cold, and at ss_cold 21 states of each route stayed unsettled, so no figure |
| 4 | As 1, with a cascode under the main pair holding et at 10 uA through a 56 um rppd (0.21 V at ff_cold, 0.41 V at ss_hot) in place of the 1.2 kohm, steering devices 64 / 0.5 um and diodes 4 / 0.5 um, and a 1 uA bleed on each replica emitter; drawn, DRC and LVS clean | pair alone: 65.7 nA at ss_hot | pair alone (.dc, 1 mV steps over +-200 mV at 1.6, 1.787 and 1.48 V thresholds, and the quiescent pair): 19.4 nA at ss_hot, 17.9 at ss, 3.6 V, 105 C, 8 or less at tt, ss_cold and ff_cold; 20 mismatch seeds at ss_hot, median 27 nA, 2 over 50; iin on the schematic: 13.6 nA at tt, 12.9 at ss_cold, 8.5 at ff_cold | `signoff run` on the extracted core: iin at ff_cold and disp and trip at ss_hot found no operating point ('timestep too small' at the pad's first follower); iin on the schematic stopped at ss_hot at the 68.5 us trip step; its sources did not land |

Attempt 1's pair had no drive pair, no followers of a1p and a1n and no
dead-zone sinks; the devices below (hv MOS unless marked, W and L in um)
replaced or changed the kept pair's, and the replica, its keepers and the
base followers stayed as they are.

| device | drain, gate, source | W / L, fingers | role |
|---|---|---|---|
| xmt | et, nb, vss | 34 / 1, 17 | main tail, 17 units |
| xr0 | e, et (rppd) | 2 / 9.2 | 1.2 kohm, 0.2 to 0.28 V below the emitters |
| xmc1, xmc2 | a1p / a1n, bi / bt, c1 / c2 | 19.5 / 0.45, 15 | main cascodes |
| xmc1s, xmc2s | p3 / p4, bi / bt, c1 / c2 | 1.3 / 0.45, 1 | slices, 1/16 |
| xrl1, xrl2 | (rppd) | 2 / 16 | loads, 2.1 kohm |
| xpd3, xpm3, xpd4, xpm4 | p3 / s3, p3, vdda; p4 / s4, p4, vdda | 8 / 1, 1 | PMOS mirrors |
| xnd3, xnd4 | s3 / s4, s3 / s4, et | 8 / 0.5, 2 | Gilbert diodes |
| xms3, xms4 | e3 / e4, s3 / s4, vs | 128 / 0.5, 32 | steering pair |
| xmst | vs, nb, vss | 32 / 1, 16 | replica tail, 16 units |

Attempt 3 added xmx3 and xmx4 (s3 / s4 to vss, gate nb) and xme3 and xme4
(e3 / e4 to vss, gate nb), each 0.5 / 25, 1 finger.

Attempt 1 met the swept row where the bench ran, and its other rows held
at ss_hot (disp 709.9 ps against 735, bw 699 and 1604 MHz, noise 158.4 uV,
recovery 0.82 ns, model agreement 26.2 ps, main5's function and stress
rows) and at ff_cold (bw 1198 and 3069 MHz, noise 111.8 uV, disp 432.7 ps,
recovery 0.58 ns). Its fault lies far from the trip: with the input 427
mV below the threshold the conducting replica emitter (e4, 0.56 V at
ss_cold) sits below et (0.81 V), so the replica tail's node follows it
down, and the off diode's gate, left just below conduction relative to
et, turns its steering device on (s3 - vs 0.88 V), which takes part of
the replica's tail from the input side.

Attempt 3 holds the off side off, but the sinks discharge each diode's
gate (about 0.4 pF of steering gate) at 0.05 to 0.12 uA, so a state far
from the trip settles over microseconds; sinks large enough to be fast
(0.25 to 1 uA) gave 46 to 196 nA at ss_hot near the trip (pair alone),
because each subtracts a fixed current from the diodes' ratio.

Best figure with the circuit as kept: 65.3 nA at ss_hot (iin, commit
cd4c62c); 20.1 nA at ss_hot with attempt 1, which gave no figure at
ff_cold; 19.4 nA at ss_hot with attempt 4, pair alone, whose whole
circuit found no operating point at three runs.
