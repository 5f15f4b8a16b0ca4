# Dispersion attempts

The dispersion row (700 ps at most, every corner) is timed from the source
EMF crossing the threshold's EMF, so the route's settling counts. Each
attempt below names its run; all are `signoff sim signoff/dfo.toml disp`
on one corner.

| # | change | before | after | run |
|---|---|---|---|---|
| 1 | transmission-gate PMOS wells at 0.7 vdda instead of vdda | 528 ps at tt (schematic) | 469 ps at tt (schematic) | disp, tt, schematic core |
| 2 | threshold trunks of the drawn core shielded from the input side (thr_k to in_k 41 fF to 1.5 fF) | 853 ps at tt (extracted) | 618 ps at tt (extracted) | disp, tt, extracted core |
| 3 | pair signal trunks narrowed and cut to their drops (a1p, a1n 40 to 25 fF) | 618 ps at tt | 562 ps at tt, 748 ps at ss_hot (extracted) | disp, tt and ss_hot, extracted core |
| 4 | gate wells at 0.6 vdda (1.8 V at vdda = 3.0 V) | 748 ps at ss_hot | 727 ps at ss_hot | disp, ss_hot, extracted core; not kept, because it leaves no reverse bias on the gates' junctions at the 1.8 V baseline |

Removing the wiring of a1p and a1n from the extracted netlist altogether
gave 549 ps at tt against 618 (chain part 45 against 111 ps), and removing
that of the collectors c1 to c4 gave 601 ps: the first stage's load nodes
set most of the chain's share.

At ss_hot the route part is about 675 of the 748 ps: the five-way route's
time constant there is near 240 ps (bw 664 MHz on the schematic). Best
figure: 748 ps at ss_hot with the design as kept.

With the reduced extraction of the core (`layout/reduce.py`) and the deck
starting 0.5 mV below the threshold, `signoff run signoff/dfo.toml` (all
four corners, run by hand on commit 8a51762's decks) gave 740 ps at
ss_hot, 605 at ss_cold, 448 at ff_cold and 550 at tt.
