# Gate-voltage attempts (hv_vgs_max, DR-17)

The project row hv_vgs_max (3.6 V at most on any sg13_hv gate-source or
gate-drain, stress bench, every corner) is the rating of the kit's hv
devices. At ff_cold vdda is 3.6 V, so a gate on one rail over a terminal
on the other has no margin at all. Each attempt names its run, all
`signoff sim signoff/dfo.toml stress` on the drawn core.

| # | change | before | after | run |
|---|---|---|---|---|
| 1 | level shifter with slow-off pull-down drivers (latch node -0.5 V -> -6 mV) | 3.78 V at tt | 3.567 V at tt, 3.865 V at ff_cold | stress, tt and ff_cold, schematic core; kept |
| 2 | level shifter pull-downs through hv NMOS cascodes gated at vddl, single-inverter outputs; a PMOS holding each off bias channel's line at vdda | 3.976 V at ff_cold | 3.762 V at ff_cold, 3.457 V at tt | stress, ff_cold and tt; on a branch, not in this commit: the other benches were not run with it |
| 3 | as 2, with the T-switch shunts parking the middle node on thr_k | 3.762 V at ff_cold | 3.715 V at ff_cold; no operating point at tt | stress, ff_cold and tt; taken back |

What remains at ff_cold after attempt 2 are overshoots of 10 to 160 mV
past a rail: the T-switch middle node kicked by its shunt's channel charge
as iso opens (3.762 V), pb lifted by the iso lines' edges while the bias
generator is off (3.710 V), the start-up sense node kicked below vss when
the generator starts (3.704 V), and the level shifter's outputs and latch
nodes kicked past the rail by their own input edge (3.66 and 3.62 V).
Meeting 3.6 V at vdda = 3.6 V needs hv logic whose devices never span both
rails (stacked devices, or gate swings held inside the rails).

With the whole-circuit decks starting from power-up, the worst at tt is
3.653 V at 510.6 ns (the T-switch of route 3 during the wake, attempt 1's
design), from the run of stress at tt with Gear's method.
