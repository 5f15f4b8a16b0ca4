# CI time attempts

CI (`.ci/run`) aims at 45 minutes on the 8-core machine. Its time is
nearly all `signoff run signoff/dfo.toml`, which runs every bench at every
corner and the trip bench's 30 mismatch samples, eight ngspice runs at once.
Each attempt below names its runs.

## Where the time goes

One run alone at tt (ngspice's `rusage all`, Sparse 1.3, idle machine):

| run | time | timepoints | device evaluation | factor and solve |
|---|---|---|---|---|
| trip, mismatch sample 1 | 117 s | 3085 accepted, 172 rejected (100 ps ceiling, 280 ns) | 82 s | 26 s |
| main5 before the stress events (920 ns) | 216 s, and 38 s of stress measures | 4698 accepted, 1294 rejected | 160 s | 37 s |

The circuit has about 7900 equations (the extracted core's capacitances and
the internal nodes of the PSP and VBIC devices). With eight runs at once
each run takes 2 to 2.7 times as long as alone (trip about 230 s, main5 641 to 695 s in
the clean-clone CI run of ca25d91), so the machine does about 3.5 runs'
work at a time. In that run the trip bench was 38 % of all run time, main1
and main5 26 %, and the stress bench 15 %.

The stress bench's runs started last, 35 minutes in, after every bench of
the specification's rows: `signoff run` starts the benches of the included
limits file's rows first and the project's own rows after them (two runs of
`signoff run --only spec -j 1` on a scratch configuration with cheap benches:
a project row's bench ran after the included file's rows even when its file
was included first). Its four runs of 12 to 14 minutes then ran with half
the machine idle.

## Attempts

| # | change | before | after | run |
|---|---|---|---|---|
| 1 | KLU in place of Sparse 1.3 in every deck (`[spice] options = "klu"`) | trip samples 1-8 at tt: 471 to 524 s each; 3 of 30 samples stopped in the CI run of ca25d91 | 351 to 514 s (seven of eight under 400 s), figures equal to 0.1 uV; 4 of 30 samples stop | trip at tt with its 30 samples, twice side by side; taken back: ngspice 45 runs no .noise with KLU ('Noise simulation is not (yet) supported'), and trip at ss_hot stopped at its first trip with it (`signoff sim ... trip --corner ss_hot,ss_cold,ff_cold`) |
| 2 | trip's triangle at 0.2 mV/ns instead of 0.1 (180 ns instead of 280) | 280 ns of run | 180 ns; 6 of the first 17 samples stopped ('timestep too small' or no operating point), and the hysteresis figure rose by 0.2 mV (0.49 against 0.29 mV at sample 1), the output delay's share | trip at tt with its samples, with KLU, stopped by hand after 19 samples; taken back |
| 3 | main5 at reltol 1e-3 instead of 1e-4 | 4698 accepted, 1294 rejected timepoints | 3004 and 583; 189 s against 227 s (four runs at once), ready_s and power_mw equal to 5 digits | main5 at tt only; not kept, as it was not run at the other corners |
| 4 | the stress bench's events appended to main5 (one wake for both, 1.65 us), stress bench removed; KLU in main5's deck | main5 641 to 695 s and stress 727 to 842 s a corner (CI run of ca25d91), stress last | main5 1118 to 1200 s a corner with about ten runs at once; edge errors 0, vce_max, vbe_rev_max and hv_vgs_max equal to the stress bench's in the CI run of a4eaeb0 to 1 mV | `signoff sim signoff/dfo.toml main5` at the four corners; kept |

| 5 | the model bench's 3 pe deck and recovery start the pad's clamp collectors at their idle level | model at ss_hot: the 3 pe deck's operating point failed in 1 ns steps and it ran again in 100 ps steps, 6.9 minutes; recovery at ss_hot gave no figure | the deck finds it in 1 ns steps at all four corners (5.9 to 6.6 minutes a run with eight at once); recovery gives its figure at all four | `signoff sim` of model and recovery at the four corners; kept |
| 6 | the configurations signed off side by side (`make test`): every one but dfo.toml runs beside it | dfo_core's run (about 1.5 minutes) after dfo's | beside dfo's | kept |

Attempt 4 removes 800 ns of whole-circuit wake at each corner and the
stress bench's tail. The clean-clone CI run of commit b412a65, with
attempts 1 to 4 (of 1, KLU in main5's deck only), took 60.3 minutes
(3616 s), with six recovery runs of `signoff sim` sharing the machine for
about 16 of them: 49.4 minutes of benches, then 9.4 minutes of planted
faults, which signoff runs two cores a fault. The clean-clone CI run of
commit fea4f16, with all six, took 51.2 minutes with nothing else on the
machine. The 45 minutes aimed at are not met; what remains is the work
itself (the trip bench's 34 runs are 41 % of it), which no attempt above
could cut without moving a figure or stopping a run.

The clean-clone CI run of commit 7226625, whose iin bench walks its
threshold in a slow transient (3.0 minutes a run at most), took 23.7
minutes (1423 s) with nothing else on the machine: 18.4 minutes of
benches and 4.7 of planted faults. Decks unchanged since fea4f16 ran 2.2
to 2.6 times faster than in that run (main5 5.8 against 15.2 minutes, trip
3.0 against 6.7, bw 1.7 against 4.2), so most of the gain is the
machine's; the 45 minutes are met in that run.
