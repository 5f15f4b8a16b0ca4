# Replica collector attempts (vce_max_stress, DR-16)

The project row vce_max_stress holds every npn13G2 to 1.5 V of Vce over
the stress bench, at every corner. The plan's budget is 1.3 V, since the
kit gives BVCEO as 1.4 V at least. Each attempt names its run, all
`signoff sim signoff/dfo.toml` on the drawn, extracted core.

## Cause

Under the 100 pe pulse at 940 ns the secondary clamp holds the fan-out
node near 0.6 V, and every in_k follows. in_k is then below thr_k, so the
main pair switches to Q2 and the replica's tail is steered to Q4, whose
base (in_k) is too low to carry it. Q4 stays off, its cascode xmc4 carries
no current and shuts, and nothing pulls the collector c4 down. It stays
near 1.75 V, 0.3 to 0.45 V below bi, while the starved tail pulls the
emitter e4 from 0.8 V to 0.25 V. Q4's Vce grows until in_k has recovered
to about 1.0 V and Q4 conducts. A copy of the stress deck at ff_cold with
the nodes of channel 4 saved showed this, with the peak of 1.522 V at
951.5 ns (in4 1.00 V, bi 2.22 V, c4 1.77 V, e4 0.25 V).

## Attempts

| # | change | before | after | run |
|---|---|---|---|---|
| 1 | a 10 uA keeper (one nb unit, hv NMOS w=2u l=1u) from each replica collector, c3 and c4, to vss, so the replica cascodes never shut | 1.522 V at ff_cold (Q4, channel 4, 951.5 ns), 1.394 V at tt | 1.238 V at ff_cold (now the main pair's Q1, channel 4; Q4 1.184 V), 1.091 V at tt, 1.057 V at ss_hot, 1.061 V at ss_cold | stress at each corner; kept |

With attempt 1 the replica cascode carries 170 uA when its device
conducts, against the main cascode's 160 uA. The Vcb this moves changes
the input current by under 0.05 nA in `benches/blocks/core_iin.sp` at the
four corners, so the cascodes keep their width. The keepers hold the
replica collectors, which used to float and follow in_k, so the replica's
collector-base capacitance now loads in_k. The core's own bandwidth at
ss_hot fell from 774 to 753 MHz (`signoff run signoff/dfo_core.toml`,
which also gave DRC clean, LVS match and its layout fault caught).

The row is met at every corner, and every npn13G2 stays within the
plan's 1.3 V. The other rows that the replica serves, from runs on the
same circuit:

| row | before (CI runs) | after | run |
|---|---|---|---|
| iin_change, nA | 14.1 at tt, no operating point at ss_hot, 30.1 at ss_cold, 12.1 at ff_cold | 14.0 at tt, 36.9 at ss_hot, 27.5 at ss_cold, 12.0 at ff_cold | iin at each corner, with the start below |
| hysteresis, mV | 0.28 at tt | 0.28 at tt (offsets -0.05 to 0.01 mV) | trip, tt, `--samples 0` |
| dispersion, ps | 550 at tt, 740 at ss_hot | 547 at tt, 735 at ss_hot | disp, tt and ss_hot |
| bw_5way, MHz | 745 at ss_hot | 741 at ss_hot (one-to-one 1705) | bw, ss_hot |

The dispersion at ss_hot still misses its 700 ps row and stays listed in
signoff/pending.

## Operating point of iin

With the keepers the iin deck's five-way operating point failed every
method (gmin and source stepping, then the transient one) at tt and
ff_cold from its start with every threshold 0.5 mV above the input,
where it had converged before. Op-only copies of the deck at tt narrowed
it down. The extraction with the keepers removed converged, and so did
the old extraction with 10 Gohm from each replica collector to vss. It
failed with 5 uA keepers, with keepers on c4 alone, and with each keeper
in series with an hv NMOS gated by bi. A .nodeset of every c3 and c4 at
1.7 V let it converge at tt but not at ff_cold (nor at 1.8 V), so it was
not kept. From 1 mV above the input the five-way run converged at both
corners, but the one-to-one run then failed at tt, as it also did with
route 0's threshold at 0.5 mV and the others at 1 mV. The deck now
starts each run where it converged: 0.5 mV above in the one-to-one run
and 1 mV in the five-way run. From that start iin also found its operating point at
ss_hot (by source stepping in the one-to-one run), where it had none
before. The whole netlist's operating point stays fragile.

On a copy with the planted replica_polarity fault applied, iin (one run
at each corner, same start) gave 440, 1360, 286 and 113 nA at tt, ss_hot,
ss_cold and ff_cold, so the fault is caught at every corner.
