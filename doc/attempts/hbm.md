# HBM attempts

The hbm row (stretch, stress ratio 1.0 at most, every corner) is the worst
node voltage over its rating in six 1 kV zaps of `benches/hbm.sp`: fan
against the routes' hv gates (3.6 V, to vss and to vdda) and against the
pairs' npn13G2 bases (1.0 V reverse Vbe). Each attempt below names its
runs; hbm is `signoff sim signoff/dfo.toml hbm` at the four corners, and
each attempt builds on the one before.

| # | change | tt | ss_hot | ss_cold | ff_cold | worst zap |
|---|---|---|---|---|---|---|
| 0 | gate-off hv MOS primary clamps, 42 ohm (CI run of a4eaeb0) | 5.53 | 7.03 | 6.64 | 5.36 | positive, powered; negative at ff_cold |
| 1 | primary clamps replaced by the kit's diodevdd_4kv and diodevss_4kv, two of each | 1.725 | 1.626 | 1.654 | 1.821 | positive pad to vss, powered (gate9) |
| 2 | 150 ohm series resistor; second stage at fan: diodevdd_2kv, diodevss_2kv and an NMOS to vss triggered by a PMOS from vcg | 1.114 | 1.216 | 1.149 | no figure (1) | negative pad to vdda (gate8), at the rail clamp |
| 3 | rail clamp 4000 um (was 2000) with 2 pF from vdda to its gate | 1.044 | 0.964 | 0.994 | 1.117 | positive pad to vss, powered (gate9) |

(1) ff_cold stopped at 344 ns, 'timestep too small' at vcg in the negative
pad-to-vdda zap (vss floating); attempt 3 ran to its end at every corner.

## 1. Kit ESD diodes at the pad

In the kit's PSP models the drain junctions of the gate-off hv MOS let the
pad reach +16 to +24 V and -11 to -13 V at 0.62 A, and fan followed it
through 42 ohm. The kit's
diodes (`sg13g2_esd.lib`, which every corner's `cornerDIO.lib` section
already includes, so `signoff/dfo.toml` needs no `[spice] include`) drop
about 2 V there. One of each 4 kV diode gave 2.09 at tt, two 1.73, four
1.54 (ngspice runs of the hbm deck's run.sp at tt with the pad edited). Two
of each were taken: 19 fF more at the pad (table in section 4), where
four would add about 190 fF. The pad then peaks at +4.6 to +4.9 V and
-1.9 to -2.0 V (pad_peak_pos_v, pad_peak_neg_v). What is left is fan following the pad, in the powered
zap above vdda (3.9 V from the bench's 1 ohm supply at 0.62 A, 4.2 V at
ff_cold), and in the unpowered zaps above the rail clamp's 3.3 to 3.7 V.

## 2. Second stage at fan

A 2 kV diode to each rail at fan alone gave 1.41 at tt with 42 ohm and
1.37 with 100 ohm: in the powered zap fan cannot fall below vdda's 3.9 V
through a diode to vdda. The NMOS xmk takes fan to vss when the PMOS xmt
sees fan a threshold above vcg, the cascode-gate bias (2.44 V at tt and
2.67 V at ff_cold before the zap, hbm deck), while fan stays under 2 V in use. The
variants below were ngspice runs of the hbm deck's run.sp with the pad
edited, on 100 or 150 ohm and the rail clamp of attempt 3. A PMOS from fan
to vss with its gate at vcg (200 um) left fan at 4.5 V at tt (1.25): it
needs too much overdrive for 17 mA. The trigger at vcp in place of vcg, a
quarter of the way from vb to vdda, gave 1.16 at ff_cold against 1.12
(not looked into further; vcp has lost the 1 pF that held it against the
MOS clamps). 150 ohm against 100 ohm brought fan's first-nanosecond
overshoot from 3.84 to 3.76 V at tt; 200 ohm 3.70 V.
With this stage the powered zap fell to 1.04 at tt, and the rail clamp's
own first nanosecond became the worst: in the negative pad-to-vdda zap fan
reached -4.0 to -4.4 V against vdda before the clamp turned on (gate8).

## 3. Rail clamp

In an unpowered zap the clamp's inverter chain has no supply for the first
nanosecond, while 0.1 A charges vdda's 10 pF to 3.2 V before gc rises. A
wider clamp device alone (4000 um) gave 1.08 and 1.05 for the two unpowered
zaps at tt, a stronger taper in the chain made it worse (1.26), and 2 pF
from vdda to gc with 2000 um 1.14 (ngspice runs of the hbm deck's run.sp,
attempt 2's pad with 100 ohm). The 4000 um device with the 2 pF coupling
brought vdda's peak from 3.29 to 2.35 V at tt (vdda_peak_v), and the gate
ratios of both unpowered zaps (gate1, gate8) under 0.9 at every corner.
The unpowered negative zap's reverse Vbe (vbe2) is the closest of the
others: 0.97 at ff_cold.

## 4. What the pad does in use

Each attempt that improved hbm was checked with `signoff sim
signoff/dfo.toml` on stress at tt, bw at ss_hot and noise at tt, except
attempt 2, which went straight on to attempt 3 for lack of time. Limits:
vbe_rev_max 1.0 V, vce_max_stress 1.5 V, hv_vgs_max 3.6 V (pending, 3.653
V at tt before), bw_5way 300 MHz, bw_1to1 600 MHz, noise 500 uV.

| attempt | vbe_rev_max, V | vce_max_stress, V | hv_vgs_max, V | bw at ss_hot | noise, uV |
|---|---|---|---|---|---|
| before (CI run of a4eaeb0) | 0.562 | 1.091 | 3.653 | 713 / 1639 MHz, printed by a run that signoff voided | 132.4 |
| 1 | 0.566 | 1.0914 | 3.6534 | no figure: the one-to-one run found no operating point | 132.44 |
| 3 | 0.4456 | 1.0896 | 3.6532 | no figure: neither range found an operating point | 134.34 |

The stress runs took 14.0 and 13.6 minutes, the bw runs 11 and about 19
(machine shared), noise about 2. Both bw runs failed in ngspice's
transient operating point ('timestep too small' at xq0, a follower of the
secondary clamp, with every node at NaN), after gmin and source stepping
had failed. The same run.sp of attempt 3 with ng started at 0 V
(`.nodeset`, ngspice by hand) found the one-to-one point by gmin stepping,
bw_1to1 1199 MHz, and not the five-way one. Without the trigger xmt
(ngspice by hand on the same run.sp) the five-way point came by gmin
stepping and the one-to-one one failed, as with attempt 1. At tt (the same
run.sp on the tt models, 3.3 V, 27 C; ngspice by hand) both ranges found
their points by gmin stepping: bw_5way 587 MHz and bw_1to1 1548 MHz,
against 982 and 2480 MHz (printed by the CI run of a4eaeb0, which signoff
voided). The 150 ohm and the 100 fF that the second stage adds at fan cost
the five-way range about 40 % of its bandwidth at tt; at ss_hot, 713 MHz
before, the same share would leave about 430 MHz against 300.

Pad and fan capacitance (`benches/blocks/bias_padcap.sp`, ngspice on the
signoff headers; pad at 1.8 V with fan at ac ground, and the reverse):

| | pad, tt | pad, ss_hot | fan, tt | fan, ss_hot |
|---|---|---|---|---|
| before | 256.7 fF | 273.6 fF | 40.6 fF | 44.7 fF |
| attempt 1 | 275.4 fF | | 40.6 fF | |
| attempts 2 and 3 | 283.0 fF | 300.8 fF | 142.3 fF | 150.4 fF |

Static current into pad and fan stays under 0.3 nA (same deck, tt and
ss_hot). Under 10, 30 and 100 pe at ss_hot (`benches/blocks/bias_padpulse.sp`
through `signoff sim corners/crossed.toml padpulse`, and the deck before
this change by hand on the same header) fan falls to 0.53 V at 100 pe
against 0.32 V before, the pad to -0.83 V against -0.85 V, the largest hv
oxide voltage in the pad is 2.39 V against 2.55 V, and xmk's gate stays
below 0.1 V.

## 5. What is left

The row is met at ss_hot and ss_cold and missed at tt (1.044) and ff_cold
(1.117), both by the powered positive zap (gate9, fan against vss). There
vdda rises to 3.3 V + 0.62 A x 1 ohm (3.9 V; 4.2 V at ff_cold, 3.6 V supply),
and fan overshoots for about 0.2 ns (3.76 V at tt, 4.02 V at ff_cold) while
xmt charges xmk's gate (same ngspice runs), then settles near 3.7 V at
ff_cold, where vcg has followed vdda up to 2.9 V. A trigger level tied to vdda
rises with it; one that does not, and a faster trigger, are what would
come next. Best figure: 1.117 at ff_cold (attempt 3).

## 6. Not kept

Attempt 3 is not kept, because bw found no operating point at ss_hot with
it (section 4), and neither did attempt 1 for the one-to-one range: the
pad, the rail clamp and their benches are back as before these attempts.
Attempt 3's pad and clamp, with their comments, and the fixture and block
benches edited for their nodes, are commit f31d3a8, the commit before that
return. The ng start level above is not in it.
