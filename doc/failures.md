# Design failures

Each failure met while designing, with its cause and fix. The block sections
were written as each block was designed; the last section covers the
integration of the whole circuit.

## Discriminator chain (dfo_gain, dfo_hyst, dfo_out)

**Stand-in pair saturated at vdda = 3.0 V.** The first block bench biased the
stand-in's cascode gates at vdd - 0.7 V, so at 3.0 V the stand-in collectors
sat at 1.10 V with the emitters at 0.88 V (Vce 0.22 V), and ss_hot runs stopped
with 'timestep too small' in the stand-in npn. Fix: the cascode gate follows
the threshold (thr + 1.4 V), which holds the stand-in's Vce near 0.8 V at every
corner.

**VBIC self-heating at 105 C.** With the kit's default selft=1, ss_hot runs
through the hysteresis snap printed 'The temperature limiting function
received NaN' and stopped with 'timestep too small'. At 25 to 40 uW a device
the thermal rise is under 0.5 K, so every npn in the chain sets selft=0. The
cost is the thermal memory of the first dfo_gain (about 0.6 mV of Vbe, 0.1 mV
referred to the pair input, 5 ns time constant), which the benches no longer
show.

**Source followers in dfo_out too slow and too high.** The first dfo_out
shifted the CML levels down with hv NMOS source followers into an hv PMOS pair.
With the body at vss a follower needs an overdrive of about 0.4 V to drop
1.4 V, so its output (30 uA into 30 fF of PMOS gate) took 400 ps to settle, and
the PMOS pair's |Vgs| of 1.1 to 1.2 V left its tail with 0.25 V at tt (in
triode). Fix: an npn follower and an npn diode (two Vbe, 1/gm of 0.9 kohm
each); the follower's Vce is one Vbe plus the input swing, 1.12 V at most
(ss_hot), and the tail keeps 0.75 V.

**Slow turn-off of the vddl PMOS mirror.** In the current comparator the pull-up
of x is a mirror of the inp-high current. When that current falls, the PMOS
diode starves and its gate rises slowly, so x fell 260 ps after the PMOS pair
switched. Fix: a 33 kohm rhigh from the diode's gate to vddl, which pulls the
gate up in one RC and turns the pull-up off below about 15 uA, so x also sees
no crowbar current in the low state.

**Tail currents off the unit law.** The tail drawn as w=32u ng=4 (8 um fingers)
gave 155 uA, and w=32u ng=16 (2 um fingers, the unit's geometry) gave 177 uA:
the narrow-width shift and the drain voltage (2.1 V against the unit's 0.91 V)
move the mirror by -13 % and +10 %. Fix: every nb mirror is built of unit
fingers (w=2u, l=1u each) and counted with the drain voltage in mind; dfo_gain
uses 15 fingers for 166 uA at tt.

**Trip bench stopped at the snap.** A slow triangle with the default step
(0.5 ns) stopped with 'timestep too small' at the hysteresis stage's snap at
85 C and above, and on one mismatch sample at tt, with gear or trapezoidal
integration and even at reltol=1e-6. At the snap the stages before dfo_hyst
are linear (gain about 140), and a step of 50 ps or more that lands on the snap
does not converge. Fix: the step is held at 20 ps, and the triangle is 15 mV/us
to keep the run near a minute; the ramp adds about 24 uV to the hysteresis
printed.

**Flop pins swapped in a bench.** An early chain bench wired sg13g2_dfrbpq_1 as
(Q D CLK ...); the cell's order is Q CLK D RESET_B VDD VSS, so out drove the
clock pin. Fix: pins follow the kit's subcircuit line.

**Edge count read the wrong vector.** The pulse bench first counted edges with
`let hi = v(out1) > half`; in an ngspice control block `>` redirects output to
a file, so `hi` was the waveform itself and the count came out as 2.5. Fix:
the comparison is written `gt`, and the count is rounded. A variable named
`ne` fails the same way (it is the inequality operator).

## Bias generator, pad and rail clamp

### Op-amp output could not reach the gate line
The first dfo_bias had the PMOS-input op-amp drive the PMOS gate line vp
directly. The inputs sit at one Vbe (0.75 V at tt). With its bulk at vdda,
the input pair needs 1.5 V of Vsg, so its common source sat at 2.26 V, the
level that vp itself needs (vdda - 1.04 V). The output device went into
triode. The transient settled with the branches 57 mV apart and twice the
design current (startup deck, tt). Fix: a second stage. The op-amp output
(about 0.9 V) drives an hv NMOS unit into a PMOS diode on vp.

### Bias loop unstable without compensation
The loop bench read -50 deg of phase margin at 80 MHz of unity gain (tt).
The op-amp output had only gate capacitance, and the vp diode's pole is
near 30 MHz. Fix: 0.5 pF cap_cmim at the op-amp output. The margin is now
70 to 74 deg at 5.3 to 7.4 MHz over the four corners.

### Slow restart after power-down
bias_en low pulls the second stage's gate to vss, which also empties the
compensation capacitor. The first start-up circuit pulled vp down instead.
The op-amp then recharged 1 pF from a few hundred nA, and the channel
currents took 2.35 us to come within 2 % (startup, tt). Fix: the kick now
lifts the second stage's gate (a PMOS from vdda, gated by the sense node
and bias_enb), and the capacitor is 0.5 pF. The restart takes 90 to 129 ns
over the corners.

### Start-up kick left on at ss_cold
A single-unit sense PMOS against a w=0.5u l=20u pull-down (7 uA at every
corner) left the sense node at 2.1 V at ss_cold. The kick stayed partly on
and pushed current into the second stage's gate. The loop bench found that
operating point and read -32 dB of loop gain. Fix: a two-unit sense device
and a 60 um long pull-down (2 uA at tt). The sense node now sits within
40 mV of vdda at every corner.

### Fan-out node below 0.3 V at ss_hot under 100 pe
The first secondary clamp had ten npn followers, 2.4 pF on their base node
and a 1000 um cascode. At ss_hot the base node drooped 0.17 V, from base
current, and the fan node fell to 0.23 V (bias_padpulse, ss_hot). Fix: twelve
followers, 4.7 pF, 5 kohm of rppd under the two-Vbe stack (+0.1 V) and a
2000 um cascode. The fan node now falls no lower than 0.40 V at ss_hot.

### HBM stress far above the ratings (open)
In the kit's PSP models, the drain junctions of the gate-off hv clamps
behave like tens of ohms per 100 um at ampere currents. A 1 kV zap drives
the pad to +16 to +24 V and -11 to -13 V, and fan follows through the
42 ohm. stress_ratio is 5.4 to 7.0 (hbm, `signoff sim` at each corner; stretch
row): fan reaches +18 to +25 V against the routes' hv gates in the powered
positive zap, and -5.4 V against the pairs' bases at ff_cold. Three
attempts (`doc/attempts/hbm.md`) brought it to 1.044 at tt, 0.964 at
ss_hot, 0.994 at ss_cold and 1.117 at ff_cold: the kit's 4 kV ESD diodes
at the pad, 150 ohm and a second stage at fan (2 kV diodes, an NMOS to vss
triggered above vcg), and a 4000 um rail clamp with 2 pF of gate coupling.
That pad is not kept (next note). Left with it: in the powered positive zap
vdda rises to 3.9 V (4.2 V at ff_cold) through the bench's 1 ohm supply,
and fan overshoots to 3.8 to 4.0 V for about 0.2 ns before the trigger
turns the NMOS on.

### bw without an operating point with the ESD pad (open)
With the kit's ESD diodes in place of the pad's hv MOS clamps, bw at ss_hot
found no operating point in the one-to-one range; with the second ESD stage
and the larger rail clamp as well, in neither range (`signoff sim` runs of
the attempts in `doc/attempts/hbm.md`). Gmin and source stepping failed,
and the transient operating point stopped with 'timestep too small' at
xq0, a follower of the secondary clamp, every node at NaN. Starting the
new trigger node ng at 0 V let the one-to-one range through (1199 MHz) and
not the five-way one; without the trigger xmt, the five-way range only. At
tt both ranges found their points (bw_5way 587 MHz, bw_1to1 1548 MHz).
Cause not found; the pad and rail clamp stay as they
were until bw and the other fixture benches find their points with it.

### hbm stopped at -40 C
With the tester's relay drawn as a 0.1 ns step, hbm stopped at ss_cold and
ff_cold 0.13 ns into the zaps ('timestep too small' at xq0, negative zap,
vdda floating). The secondary clamp's followers were then in deep
saturation: emitters near -1.0 V, their collector node at -0.9 V with the
cascode off, base-collector 0.87 V forward. Newton found no point for their
VBIC epi-collector (quasi-saturation) current at any step down to 6e-22 s;
with that term off in a scratch copy of the model (gamm or rci zero) the run
went through, while avalanche and the parasitic pnp changed nothing. Closures
of 0.15 ns or less stopped at both cold corners (maxstep 0.2 to 0.5 ns, zap at
100 or 150 ns), closures of 0.2 ns or more never. Fix: the relay closes in
1 ns, well inside the 3.3 ns of 5 uH over 1.5 kohm; the current into a short
is unchanged (0.62 A peak, 6.1 ns rise). stress_ratio moved from 5.5289 to
5.5271 at tt and from 7.0324 to 7.0320 at ss_hot. reltol of 5e-4 or less
also let the 0.1 ns closure through, at 1.5 to 2 times the run time.

# Design failures: sequencer and level shifter

## Sequencer co-simulation

**Outputs shifted by four places in ngspice.** The first `ctrl_cosim` run
warned "mismatched XSPICE/co-simulator output counts: 22/26", and every
measured edge belonged to the wrong signal. The co-simulation view declared a
26-bit output vector for a 22-bit concatenation, so the four padding bits took
the first four nodes. The vector is now `[21:0]`, and the Icarus testbench's
output word was narrowed to match.

**A 1.5 us run took 4 min 48 s.** `.tran 10p 1500n` capped the step at 10 ps,
which gave 151 000 time points. With `.tran 1n 1500n` the breakpoints of the
sources and bridges still resolve every edge, and the run takes 12 s.

## Sequencer in the OpenROAD flow

**Derates not found in the final SDC.** The first run of `flow/run.sh`
routed clean and met timing, but its reader stopped: it looked for the four
derate lines of `flow/dfo_ctrl.sdc`, and write_sdc joins equal cell and net
factors into one line a side (`set_timing_derate -early 0.9500`). The reader
now takes a line with no delay kind as cell and net delays both, as
set_timing_derate does.

## Level shifter

**Static current that was not static.** The first version with series limiters
placed each limiter between its latch PMOS and the internal node. The node
between the two devices was then left floating whenever the latch PMOS was off,
and it decayed slowly through the limiter in subthreshold. `ls_check` read
1.4 nA from vdda at tt where the operating point gave 5 pA, all of it
displacement current through that node's well junction. The limiter now sits
at vdda, so the node between the devices is always held at vdda, and
`ls_check` reads 5 pA.

**Trip level close to vddl.** The first sizing (4 um pull-downs against plain
0.5/1 um cross-coupled PMOS) flipped at an input of 0.89 V at ss_cold, which
left 0.19 V of margin at vddl = 1.08 V. Twice the pull-down width with a longer
load moved it only to 0.84 V and cost 0.5 ns of delay, because the hv NMOS is then near its threshold
and its current changes steeply with gate voltage. The series limiters, gated
from the same side as the pull-down below them, have only vdda - vddl of drive
during the fight. With them the trip level is 0.83 V at ss_cold, and the worst
delay is 1.7 ns at ss_hot.

## Input pair and integration (dfo_core, dfo_analog, dfo_top)

**Input current moved with the input voltage.** With fixed cascode gates the
first compensated pair changed its input current by 62 nA between +-200 mV at
tt (limit 50). Cause: the kit's npn13G2 shows weak avalanche once Vcb passes
about 0.2 V; at 27 uA its base current falls by 100 to 400 nA/V, and the
conducting device's Vcb differed by 0.4 V between the two states. Fix: every
collector of the main pair and of the replica follows its own base through an
hv PMOS follower and an hv NMOS cascode, so Vcb stays near zero in both states
(iin bench, tt).

**Replica tail only 70 % steered.** The steering gates were driven through a
rhigh divider (gain 0.54), leaving 126 mV between them; 30 % of the replica
current stayed on the wrong side. Fix: a follower and a series rhigh with a
one-unit sink shift the first stage's outputs without attenuation, and the
whole 280 mV steers past 99 %.

**Operating point in the reset state.** The whole circuit's operating point
failed (gmin and source stepping, then the transient fallback) with the
sequencer in reset. Causes: the PMT pulse source overflowed its exponent
before the pulse (NaN in the matrix), the co-simulated logic's outputs read
as unknown (half of vddl) before its first event, and every in_k floats while
reset holds ser and iso low. Fixes: the pulse shape clamps its argument
(benches/pulse.inc); the bridges take an unknown output as low, as reset holds
it; the whole-circuit decks run with rshunt=1e10 (10 Gohm to ground on every
node, at most 0.36 nA).

**Timestep too small at the output's snap.** The iin bench stopped at the
threshold step, where the hysteresis stage regenerates. Fix: a 20 ps ceiling
on the time step in the benches that switch the discriminator.

**Timestep too small in the pad's followers.** Runs of the whole circuit
stopped with 'timestep too small', naming the first of the twelve secondary
clamp followers, whenever the discriminators switched; without the followers
they ran. The twelve off devices shared all three nodes. Fix: each follower's
emitter reaches fan through its own 40 ohm rppd ballast, which also shares the
clamp current between them (trip bench, tt).

**Timestep too small at the hysteresis stage's fold.** A slow ramp through the
trip point (0.015 and 0.025 mV/ns) stopped ngspice at the cross-coupled pair
whatever the time-step ceiling down to 0.5 ns. Fix in the benches: the trip
bench ramps at 0.1 mV/ns near the threshold, which adds about 0.14 mV to the
hysteresis it reports (the figure errs high), and the transient benches run
with trtol=1.

**Whole-circuit runs simulated twice.** A deck whose control section ended
without quit ran its transient a second time in batch mode; the co-simulated
logic can't restart, so the second run failed and printed stray figures. Fix:
the whole-circuit decks end their control section with quit.

**Stress measures.** One .meas card per device and quantity first used par(),
of which ngspice allows 99 in a deck, and then v(a,b), which a .meas card does
not take for inner nodes. Fix: soa.py writes control lines that form each
difference as a vector and measure it.

**Input current change at ss_hot and ff_cold.** The iin bench gave
14.0 nA at tt but 310.8 nA at ss_hot and 74.7 nA at ff_cold (limit 50). The
steering pair's gates sat a fixed 70 kohm x 10 uA below followers of the
first stage's outputs, so they moved with vdda while the replica emitters
move with the bases and with Vbe: at ff_cold (3.6 V) both steering devices
conducted, at ss_hot (3.0 V, 105 C) the replica's tail fell into triode
(benches/blocks/core_iin.sp: vs at 20 to 35 mV). A first fix lifted each
steering gate from the steering pair's own source by a switched 10 uA
through 150 kohm, which switched fully at every corner but as a step at
the decision: a full base current moved between input and threshold at the
trip point (DR-1). Fix: a degenerated 10 uA pair turns a1n - a1p back into
a current split with the main pair's gain, each half (less a 1 uA dead
zone) is mirrored into a diode on the steering pair's source, and the
steering devices are 40 x their diodes so the 17-unit tail sets the sum.
core_iin.sp at +-200 mV: 1.3 nA at tt, 8.1 at ss_hot, 1.0 at ss_cold, 0.2 at
ff_cold; no step through the trip point (slope x 1.56 kohm under 0.004).

**Timestep too small at the output stage's common source.** main5 at tt
stopped at 875 ns naming dfo_out's node cs, the PMOS pair's common source,
whatever the iteration limit (itl4=100) or integration order (maxord=2).
The node had only junction charge and jumped when the pair turned over.
Fix: 20 fF MIM from cs to vdda (ip/dfo_out.sp); main5 at tt then ran to its
end with 0 edge errors.  The trapezoidal rule alone, without the capacitor,
also ran it through.

**Timestep too small in a gain stage.** After the replica's steering
changed, main1 at tt stopped at 949 ns naming the second gain stage's input
device of channel 0. Both 20 fF on the gain and hysteresis stages' common
emitters and the trapezoidal rule in place of Gear let it run to its end.
Fix, both: 20 fF MIM on each of those common emitters (ip/dfo_gain.sp,
ip/dfo_hyst.sp), and the whole-circuit decks (main5, main1, quiet, stress)
integrate with method=trap; main5 and stress then ran to their ends at tt. cshunt=1e-15 was tried as well and made main1
stop earlier (340 ns), so it is not used.

**Noise bench stopped at the fold.** The noise deck swept the source
through each trip point to find it and then took operating points there and
0.5 mV above. The sweep itself stopped at the hysteresis stage's fold, and
an operating point that started from a previous analysis's solution did not
converge, so at tt the deck printed a figure computed from stale vectors.
Fix: no sweep; the source sits 0.5 mV above the common 1.6 V threshold (the
trip points lie within 0.1 mV of it without mismatch, trip bench), each
channel's noise analysis starts from zero after a reset, and the gain at
1 MHz is read from the same analysis as output over input noise density
(benches/blocks/noise_check.sp: 116.9 uV and gain 100 on a known circuit).
A first version took the root of that ratio, which is already in
V/sqrt(Hz), and printed 1630 uV at tt; the check deck now guards that.

**Operating point at ss_hot (open).** trip and main5 at ss_hot fail their
operating point (gmin stepping, source stepping and the transient fallback),
naming the pad's first follower, which sits 0.2 V reverse biased. In
op-only copies of the trip deck at ss_hot the operating point converged
with the pad's twelve followers removed, and also with the hysteresis
stages' cross-coupled pairs removed, but not with a .nodeset on the pad's
nodes, cshunt, larger gmin or more gmin and source steps. main1 at ss_hot
passes its operating point and stops at 812 ns, again naming that follower,
with the followers 0.3 V off. The noise deck at ss_hot (source 0.5 mV past
the threshold) converges.

Later op-only decks of one five-way dfo_analog (the analog fixture, source
at 1.8 V, thresholds at 1.6 V) narrowed it down. At tt the operating point
failed every method and ended in NaN after 10 minutes; with the pad's 1 Mohm
rhigh keeper (on the node between the two PMOS clamps, which nothing else
holds) replaced by an ideal resistor, or shortened to 100 kohm, dynamic gmin
stepping converged. At ss_hot neither helped: without the followers the
operating point converged by dynamic gmin stepping in 37 s, and with even
one of them gmin stepping turned back near 5.8 uS; without the
discriminators, or without the core, it converged too. Ideal resistors for
every resistor of the pad, the followers' collectors at vdda, other kit npn
models, a larger abstol and more gmin and source steps did not help. A
supply ramp from zero (uic) of the same deck stopped at vdda = 1.5 V,
naming the same follower, just as the level shifters' latches turned over;
with vddl up before vdda, or with the level shifter below (its latches no
longer swing past the rails), the ramp ran at ss_hot and tt. Fixes so far:
the keeper is 100 kohm, and the analog fixture sets the pad's nodes near
their own levels (.nodeset). With them bw at ss_hot converges by source
stepping and gives 664 MHz five-way, 1970 MHz one-to-one (4.0 min). The same
.nodeset in the top fixture let main5 and stress at ss_hot through their
operating point, but made main5's fail at tt, so the top fixture has none.

**Time-step ceiling of the whole-circuit runs.** With the ceiling raised
from 100 ps to 1 ns, main5 at tt stopped at 809 ns, on the 1.5 pe pulse,
naming an npn of the second gain stage, and main5 and stress at ss_hot
stopped at 809 ns and 963 ns naming the pad's first follower: a large step
that lands on the hysteresis stage's snap does not converge. The ceiling is
back at 100 ps.

**Planted fault without an operating point (open).** In the CI run of
2026-12-20 the iin deck converged at every corner, but with the planted
replica_polarity fault its operating point failed at ss_cold and ff_cold, so
sign-off could not count the fault as caught (an error is no catch), though
the two corners that ran gave 404 nA at tt and 1240 nA at ss_hot against the
50 nA row. Changing rshunt, gmin or the first state's threshold only moved
the failing corners (op-only copies of the deck). A power-up from zero (both
supplies ramped in 20 ns, uic) ran at every corner with and without the
fault, but the input current had not settled within 400 ns (144 nA of
change at tt without the fault), so that deck was not kept. Listed in
signoff/pending.

**Gate-drain oxide of the PMOS pad clamp.** At 100 pe the pad falls to about
-0.7 V while the gate-off PMOS clamp held its gate at vdda: 4.03 V across its
gate-drain oxide in the stress run at tt (3.6 V allowed). Fix: a stack of two
gate-off hv PMOS, the lower one's gate at vcp from the clamp-bias divider,
each four times the single clamp's width so that a positive zap still finds
its way (ip/dfo_pad.sp). The stress run at tt then gave 0.89 V of reverse Vbe
and 1.37 V of Vce at most, and 2.62 V at most across any pad device's oxide.

**Level shifter's latch node below ground (open).** In main5 and stress at tt
the node a of every level shifter falls to about -0.48 V at 490.6 ns, when the
sequencer's iso lines fall, and the PMOS that a drives sees 3.78 V from gate
to source (4.11 V at ff_cold; the row allows 3.6 V). A block deck of one
shifter (kit buffer in, 250 fF out) showed -0.47 V at tt and -0.50 V at
ff_cold. The input drove xmn1 directly and xmn2 through an inverter, so xmn1
let go of a before xmn2 pulled b down, and b's 3.6 V fall coupled into a
through xmp1's gate. Tried in that deck at ff_cold: cascodes alone -0.14 V;
10 kohm in both pull-down gates -0.30 V; fast-on, slow-off lv drivers for
both pull-downs -0.026 V, with 16 um pull-downs -0.016 V, with 0.3 um latch
PMOS -0.006 V. stress at ff_cold with that version gave 3.865 V: the held
high node was now kicked 0.25 V above vdda by the wide pull-down's gate
edge. A further version, with each pull-down reaching its latch node through
a cascode gated at vddl and no series limiters in the loads, gave 3.63 V at
most between the latch nodes at ff_cold in the block deck; with it the
stress run at ff_cold gave 3.83 V, now at the T-switches' middle nodes (0.23
V below vss at 510 ns, under TG PMOS gates at vdda), but bw at ss_hot lost
its operating point again (source stepping failed), so it was not kept. The level shifter is the version with slow-off drivers, 16 um
pull-downs and 0.3 um latch PMOS; its trip level is 0.62 V at ss_cold
against vddl = 1.08 V, and its worst delay 3.4 ns at ss_hot (block deck).
hv_vgs_max stays in signoff/pending.

**Replica's Vce under a 100 pe pulse.** In stress at ff_cold the
replica Q4 of channels 3 and 4 reaches 1.47 V of Vce at 950 ns (the plan
allows 1.3 V). A five-way copy of the analog fixture at ff_cold (supplies
ramped, 100 pe) showed how: while in_k sits near 0.6 V the steered replica
tail cannot flow in Q4, and as in_k recovers the tail pulls e4 to 0.15 V
within 1 ns, while c4 stays at about 1.6 V, because the base follower's
well at vdda has raised its Vsg from 1.09 V to 1.39 V (body effect) and the
cascode above Q4 carries almost no current. With the base followers in
their own n-wells tied to their sources, and half as wide so that the
quiescent levels stay (in core_iin at ss_hot: bi 2.655 V against 2.664 V,
and 8.1 nA of input current change between thr = in +- 200 mV, as before),
that deck gave 1.28 V at most on any npn of the
pairs, against 1.50 V before. The whole circuit's operating point then
failed in stress at ff_cold, so the change was taken back.

On the drawn core the stress run at ff_cold gave 1.522 V (Q4 of channel 4
at 951.5 ns). A copy of the deck with channel 4's nodes saved showed that
Q4 stays off for the whole pulse, so its cascode shuts and c4 simply
floats near 1.75 V while the starved tail pulls e4 to 0.25 V. Fix: a
10 uA keeper (one nb unit) from each replica collector to vss keeps the
replica cascodes on, so c3 and c4 stay one Vgs below their gates. stress
then gave 1.238 V at ff_cold (the main pair's Q1 of channel 4; Q4 1.184 V)
and 1.091 V at tt (doc/attempts/vce_stress.md).

**iin without an operating point after the replica keepers.** With the
keepers the five-way run of iin failed its operating point at tt and
ff_cold from every threshold 0.5 mV above the input, and the one-to-one
run failed at tt from 1 mV above (op-only copies of the deck). The circuit
without the keepers converged, and so did one with 10 Gohm in their place.
A .nodeset of the replica collectors converged at tt only. Fix in the
bench: the one-to-one run starts 0.5 mV above the input and the five-way
run 1 mV above, where both converged at tt and ff_cold; iin then gave
14.0 nA at tt, 36.9 at ss_hot (no operating point there before), 27.5 at
ss_cold and 12.0 at ff_cold.

**Input current change between the sampled states (open).** The iin bench
sampled the threshold at +-10, +-50 and +-200 mV about the input and gave
36.9 nA at ss_hot. Swept through every static state, the present circuit
changes its input current by 65.3 nA at ss_hot (`signoff sim
signoff/dfo.toml iin` of commit cd4c62c, five-way; one-to-one 65.2)
between states about 27 mV either side of the threshold, where the samples
did not look (limit 50): the compensation lags the main pair's split
through the trip. Not fixed in this circuit; the rows iin_change and
iin_change_swept miss at ss_hot. Three redesigns of the steering (slices of
the cascodes driving a Gilbert gain cell, with and without sinks on its
off side) met the sweep where the bench ran but broke the states far from
the trip or the bench's operating point, and are recorded in
`doc/attempts/iin_change.md`.

**iin as a DC sweep.** A .dc sweep of the threshold was tried first, with
the control word in the fixture's pwl sources and the threshold, input and
word mapped from one swept variable. It was not kept. ngspice solved the
first points after each operating point afresh (the point after the
operating point failed Newton even unchanged, at ff_cold), the hysteresis
stage's fold at the trip sent it back to a fresh operating point (at ss_hot
in 2 mV steps, at tt even in 0.1 mV steps), and a fresh operating point can
land in another state of the powered-down channels: at ss_hot the low side
of a one-to-one sweep came out 12.6 nA above the same sweep without the
restart (reltol 1e-5 against 1e-6). Changing the word to one-to-one within
the sweep failed at the level shifters' latches, and the one-to-one
operating point failed at ff_cold from +200 mV. Tight tolerances
(reltol=1e-7, vntol=1e-9) failed the five-way operating point at ss_cold.
Fix: a transient walks the threshold down and back up at 2 mV/us, and each
static state is read on both passes.

**iin: the trip crossed by a slow ramp.** At 1 mV/us through the trip
ngspice stopped at the hysteresis stage's fold ('timestep too small', ss_hot
at 602 us), and a 0.1 mV/ns crossing between +-1 mV did too under a 0.5 us
step ceiling. Fix: a 2 ns step from 1 mV to 20 mV beyond the threshold, as
the former bench's steps were, then 6 us to settle and a walk back to 1 mV,
unjudged; a step to 10 mV stopped at ss_hot_high. With trtol at its default
the steps stopped at ss_hot and ss_cold, so trtol=1 stays.

**iin: the baseline crossed by an input step.** The quiescent baseline was
first reached from the pulse peak by a 2 ns step of the input through the
1/3 pe threshold, and ngspice stopped there at tt and ss_hot. Fix: the
baseline is reached from the low side between the passes and the peak
after them, so neither crosses the threshold.

**iin: states that one pass crosses unsettled.** At ss_cold both passes
show a short disturbance of the input current near +-50 mV of threshold
(tt: near +-80 mV), up to 19 nA on one state of one pass and a tail of
under 1 nA over some 5 mV; a change of ramp rate left 1 to 2 nA on the next
states. Its cause in the circuit was not simulated apart. Fix in the
measure: a state off the line through its neighbours on its own pass by
more than 0.5 nA is not read, a threshold is judged from the passes that
were settled there, both of them must agree within 1 nA, and the judged
thresholds must still lie 2 mV apart or closer within +-80 mV; the rate
changes at +-90 mV.

## Corners and mismatch

**Five-way route short of the dispersion budget.** Timed from the source
EMF, the dispersion at tt was 528 ps (disp, schematic, old gates), and the
plan asks the five-way route for 600 MHz or more at ss_hot. bw at ss_cold
(schematic) answered how the route's time constant is made up: gates 1.5
times wider gave 690 MHz against 755, gates 0.75 times as wide 769 MHz, a
pad clamp a quarter as wide 756 MHz, no secondary clamp 762 MHz. The gates'
own on-resistance times their terminal capacitance sets the route, so size
cannot help. Fix: the PMOS wells of every gate sit at vw, 0.7 vdda (about
2.1 V), from an rhigh divider held by 1.35 pF, which lowers |Vth| from
about 1.0 to 0.7 V at the 1.8 V baseline. bw at ss_cold rose to 868 MHz
and disp at tt fell to 469 ps (schematic).

**Mismatch samples without an operating point.** Of the first 11 samples
of trip at tt, 5 stopped before the transient, 'trouble with' the pad's
first secondary-clamp follower, the same failure as every whole-analog
deck at ss_hot. With the pad's start levels in the analog fixture (see the
operating point at ss_hot above) every sample ran to its end.

**Hysteresis stage's fold.** The cross-coupled pair of dfo_hyst had a loop
gain of 2.2 to 2.7, so the stage snapped over 25 to 35 mV at its input,
where a slow ramp stopped ngspice. Its tail is now 4 units (44 uA), a loop
gain of 1.5 to 1.8: still regenerative, with a narrower fold. The chain's
hysteresis at its input is 0.08 to 0.11 mV over the eight crossed corners
(benches/blocks/disc_trip.sp), and disp at tt moved by 1 ps.

**Operating point that depends on the netlist's order.** The drawn core's
extraction lists the same devices and capacitors in another order after a
change of wiring, and disp's operating point at tt then failed (gmin and
source stepping, then the transient fallback), where the same circuit in the
former order converged. disp and iin now find their operating point with
a1p/a1n, g1, g2 and hp/hn of every chain held by .ic until t = 0. This is
not a cure: in the clean-clone CI run of 1e56ea4, disp at tt still failed its
operating point with the held start (it converged at the other three
corners: 748 ps at ss_hot, 606 at ss_cold, 458 at ff_cold), and trip with the
same held start failed it on its first five mismatch samples at tt, so trip
keeps its plain start. The whole netlist's operating point stays fragile
(open).

**Chatter on the T-switch routes (open).** trip at tt on the drawn core,
with the held start, gave channels 1 to 4 two rising output edges and one
falling edge as the EMF fell through the threshold at 0.1 mV/ns, while
channel 0 switched once (hysteresis 0.28 mV); the hysteresis row then has no
figure. With a ramp of 0.25 mV/ns, tried to shorten the run, every channel
chattered at tt (0.79 mV of hysteresis and no chatter at ss_hot), so the
ramp stays at 0.1 mV/ns. A likely cause, estimated by hand and not simulated: the T-switch
routes see about 700 ohm of source resistance against route 0's 400, and a
transient imbalance of one base current (about 0.5 uA) while the replica's
steering follows the decision is 0.35 mV there, more than the hysteresis at
the input. Not fixed: a larger hysteresis (the row allows 1 mV) or faster
steering are the candidates.

**Stress measures on inner nets that the drawn core renames.** benches/soa.py
wrote each device's measures with the schematic's hierarchical nets
(xtop.xana.xcore.xp0.e), but the extracted core is flat and names that net
xp0_e, so every run of main5 on the drawn core ended in an ngspice error at
its stress measures, after the transient had run (clean-clone CI run of
1e56ea4, all four corners; its edges gave 0 errors at each). Fix: soa.py takes
the drawn cells (--drawn dfo_core) and joins their inner paths with '_', as
the extraction does; every net that the measures name was checked against
the extracted netlist.

**iin one-to-one at ss_hot: no operating point by any start.** With the
thresholds 0.5 mV above the input, with the pad's start levels at the
input's level, and with more Newton iterations, gmin steps or source steps
(op-only copies of the deck, tried one by one), the one-to-one operating
point at ss_hot failed, while the five-way one converged. Fix: both iin runs
start from the five-way operating point, and the first takes the one-to-one
control word at 2 ns, through the kit buffers as the sequencer drives them
(benches/analog_fixture.inc, from and tsw), 58 ns before its first average.
iin at ss_hot then gave 36.9 nA and at tt 14.1 nA (one-to-one 13.8 against
14.1 from the former direct start).

**trip under a 1 ns step ceiling.** At tt without mismatch a 1 ns ceiling
gave the figures of the 100 ps one within 1 uV in 1.6 minutes instead of
about 4, but most mismatch samples then stopped at a trip ('timestep too
small'). An ngspice retry under 100 ps where the first run stopped short
gave figures, but signoff voids any run whose log reports a stopped
analysis. The deck keeps its 100 ps ceiling.

**Start levels of the pad at 1.8 V over an input at 1.6 V.** The analog
fixture set fan and the secondary clamp's emitters to 1.8 V for every deck.
trip, iin, noise and disp hold the input at 1.6 V, and op-only copies of
trip's mismatch samples 2, 10, 16 and 20 (no operating point in the CI run
of ee25537) converged with those nodes started at 1.6 V. The fixture now
takes the input's level (vin). In the whole runs other samples failed
instead, so this alone did not settle the lottery.

**Idle clamp collectors on subthreshold current.** Op-only copies of trip's
sample 3 failed with the pad in place, converged with the followers removed
and converged with their collectors tied to vdda: the shared collector node
nc, held only by the 200 kohm bleed and the wide cascode's subthreshold
current, was the node that Newton could not place. Fix: a 50 kohm bleed
(34 uA). Sample 3 then converged; samples 8, 16 and 23 of the same run
still failed their operating point, and sample 6 stopped at a trip.

**trtol=1 at a trip.** Sample 6 stopped at a trip in the first gain stage
of channel 0 ('timestep too small' at 229 ns) with trtol=1, also with
itl4=100 and with reltol=1e-3 (whose operating point failed); with trtol at
its default it ran to its end (offset 0.85 mV, hysteresis 0.28 mV). Fix:
trip leaves trtol at its default, and where the operating point fails,
ngspice's transient method ramps the sources over 500 ns and settles for
500 ns more.

**bw's one-to-one figure from the five-way run.** In the clean-clone CI
run of a4eaeb0, bw's one-to-one run at ff_cold found no operating point
(gmin, source stepping and the transient method all failed), and the deck
still printed bw_1to1_mhz = 1307: with the second analysis aborted, the
five-way plot stayed current, and its route 0 passed for the one-to-one
response. signoff voided the run for its ngspice errors, so no wrong figure
was judged. Fix: the deck compares the current plot after the second run
with the first (strcmp) and prints no figure when they are the same
(tests/cases/bw_two_runs.sp, bw_second_fails.sp). The operating point
itself converged once the fixture no longer starts the clamp collectors
(nc) at a set level (op-only copy of that run).

## Drawn core (dfo_core)

**Resistor pieces short by 6 %.** The first layout drew each rppd as
series pieces of l/n, and Tcl's integer division made 34/4 into 8, so
the degeneration resistors came out 32 um long and the loads 14 um. LVS
reported the lengths against the schematic's 34 and 15 um. Fix: the
piece length is computed in floating point (layout/dfo_core.tcl, rppd).

**Resistors that no deck sees.** Magic writes its rppd cells without
EXTBlock (111/0), so the kit's decks find no resistor there. Fix:
layout/extblock.py adds the box to each rppd cell, as the kit's own rppd
cell draws it, before the GDS reaches sign-off.

**npn13G2 units beside their wires.** getcell placed each kit cell by the
lower-left corner of its bounding box, so every via stack missed the
base, emitter and collector bars and LVS found 111 nets for 27. Fix: the
cell's origin is placed on the unit's centre (getcell child 0 0 parent).

**Substrate ties too far.** The first switch layout put one tie strip
under a 26 um band of trunks, so the NMOS of the upper row lay over 20 um
from it (LU.b), and the T-switch wells held their ties 0.42 um from the
well edge (NW.e1, 0.62 needed). Fix: a tie strip on each side of the band
and the well widened by 0.2 um.

**Extracted routes slower than the schematic.** The first complete
extraction gave 774 MHz for the worst five-way route of the core alone at
tt (core_bw bench) against 1041 MHz on the schematic with its wire-load
estimates. Every trunk of a pair ran the full 110 um of the cell, so in_k
and thr_k each carried two of them, and routes 1 to 4 differed by 3 %.
Fix: trunks end past their last drop (only the supplies and the
capacitor's thr trunk run on), the threshold capacitor hangs on the npn
band's thr trunk, and the T-switch is drawn once and mirrored about the
fan-out node. The same bench then gave 964 MHz, with routes 1 to 4 within
0.1 % of each other.

**Contact heads in series pieces.** Each rppd piece carries its own
contact heads, about 140 ohm a piece at w = 0.5 um (r3_cmc at tt: four
pieces of 8.5 um make 17.83 kohm, one piece of 34 um 17.41 kohm). LVS adds
the pieces' lengths and passes them, but the degeneration resistors were
2.4 % high and the loads 1.8 %. Fix: the loads are one piece each, the
degeneration resistors two (0.8 % high), the well divider's rhigh one and
two pieces.

**Floating resistor bodies in the extracted netlist.** Magic gives each
rppd body a node of its own that only capacitors reach, so the operating
point of the core bench needed dynamic gmin stepping: 83 s at ff_cold
against 4 s on the schematic. Fix: the bench runs with rshunt=1e12
(benches/core_bw.sp, 10 s at ff_cold, the same 1332 MHz).

**Narrow supply wiring.** The first complete core fed each pair's vss and
vdda through 0.4 um trunks and 0.3 um gutter lines, up to 150 um of them,
so that the tails of pair 0 would sit 30 to 50 mV above the bias
generator's ground (estimated from 0.1 ohm/sq and about 0.4 mA a pair).
With the nb mirrors referred to that ground, the tail currents would fall
by a third; the capacitance-only extraction cannot show it. Fix: the
supply trunks of each pair span two or three tracks, a 4 um Metal5 spine
at each pair's port edge takes every supply trunk, the spines run down
each column of pairs, and vss joins them across the top on Metal5 and vdda
across the bottom on TopMetal1.

**Threshold trunks beside the input.** Each band drew its trunks in the
order the nets came up, so thr_k ran beside in_k in the npn band, the
followers' band and the T-switch band, and beside the common emitter e
over the whole pair; the gutters and the left links put thr_k and in_k on
adjacent lines, and the park switches' in and thr drops ran side by side.
The extracted core (`signoff extract`) coupled thr0 to in0 by 42 fF, thr1
to thr4 to their inputs by 26 fF, and every thr_k to e by 20 fF and to e3
by 8 fF. The threshold node is held only by its 0.6 pF capacitor and
1 kohm outside, so an input step kicked it, and the disp bench at tt gave
853 ps on the extracted core (700 ps allowed; channel 0 worst). Fix:
thr and its follower bt run between a vss and a vdda trunk in every band
and among the links, with shield tracks (=vss, =vdda) where a band has no
supply beside them; the gutters take thr_k past the supplies; each npn's
base drop steps 2.2 um clear of its emitter's with a vss drop between; the
park switches' thr drops step aside. The coupling of thr_k to in_k, e,
e3, e4, c1, c4, bi, fan or m_k is now 1.5 fF or less for every channel,
and a1p and a1n, which coupled by 15 fF, have a vdda track between them.
The disp bench at tt on the extracted core then gave 618 ps (111 ps from
in_k crossing thr_k, chain_dispersion_ps; 853 and 81 ps before), 672 ps
at ss_cold and 504 ps at ff_cold; at ss_hot its operating point does not
converge, with the layout before as with this one.

**Wide trunks on the pair's signal nodes.** With the threshold shielded,
the extracted core still ran the discriminator chain three times slower
than the schematic (disp at tt: chain_dispersion_ps 111 ps against 34).
Each pair net carried 30 to 70 fF of wiring (`signoff extract`; c1 56,
c4 60, e 72, e4 64, a1p 40, bt 48 fF): every trunk was 0.4 um wide at a
0.8 um pitch and began at its link at the pair's left edge, and e, e3, e4
and c1 to c4 had a second trunk in the MOS band with a Metal3 link
between the two. Fix: those seven nets rise on Metal5 from their MOS
straight to the npn band, over the gap between two npn units; signal
trunks are 0.2 um wide and begin at their first drop; empty tracks part
the signal trunks of the npn band and keep the supplies off a1p, a1n, bi
and bt; links at 1.1 um pitch; each collector's drop 1.5 um from its
emitter's. Now c1 23, c2 25, c3 25, c4 27, e 43, e3 32, e4 32, a1p 25,
a1n 26, bi 30, bt 31 fF; thr_k to in_k, e, e3, e4, c1, c4 and bi stays
at 1.5 fF or less. Still above 20 fF: e reaches twelve npn units and
e3, e4 and c1 to c4 six each, spread over rows 94 um long.

**Magic's netlist too slow and too hard to solve.** Simulated as Magic
extracts it, the core carried 1036 devices (every MOS finger apart, 20
dummy npn13G2 and their MOS dummies with every pin on vss), 33 nets of
floating metal tied only by capacitors, and its npn13G2 with self-heating
on (Magic does not carry selft=0). Whole-circuit runs took twice as long
as on the schematic, and trip at tt lost its operating point. Fix:
`layout/reduce.py` merges parallel fingers into one device with ng, drops
the all-vss dummies, removes the floating nets by the Schur complement of
the capacitance matrix (exact for capacitors) and sets selft=0 as the
schematic does; signoff checks the result against the schematic as the
cell's `extracted`. 321 devices, 3668 of Magic's 3762 fF kept between nets.
trip at tt then found its operating point (dynamic gmin stepping) in a
run of 3.7 minutes.

**Whole-circuit operating point in the reset state.** main5 on the drawn
core failed its operating point at tt (gmin and source stepping, then
ngspice's transient method, NaN on the pad). Fix: the whole-circuit decks
power up: supplies, source and thresholds rise from 0 in 20 ns under
reset, so the operating point is the unpowered one, and edges.py judges
from 30 ns on. With a 1 ns step ceiling (100 ps before) main5 at tt ran in
6.5 minutes (27 to 29 under CI's load before), with 0 edge errors and
17.0 mW, as before.

**stress at tt: 'timestep too small' at the last 100 pe pulse.** With the
1 ns ceiling and the trapezoidal method, stress stopped at 1.463 us, 22 ns
into the 100 pe pulse after power-down, at the pad's first secondary
clamp follower (with a 250 ps ceiling, at 884 ns in a gain stage). Fix:
Gear's method; the run at tt then finished in 16 minutes under a load of
seven runs. Its first figures showed the power-up itself: 1.72 V of
reverse Vbe on the pad's clamp followers at 20 ns, when the source EMF
had reached 1.8 V and their bases had not; the stress measures now start
at 30 ns, where the power-up ramp ends.

**trip at ss_hot: 'timestep too small' at a trip.** With a 1 ns or 250 ps
step ceiling the run stopped where an output turned (77.6 ns and 220.9
ns); with 100 ps it finished (hysteresis 0.365 mV, offset -0.02 mV). The
ceiling stays at 100 ps.

**bw: no operating point at ss_hot and ff_cold.** Two whole analog
circuits in one netlist (five-way and one-to-one) fell back to ngspice's
transient method at ss_hot and ff_cold and ran past 30 minutes. Fix, in
part: one circuit, run in the five-way range and then, after alterparam
and a reset, one-to-one; 10 Mohm shunts (rshunt) in place of 1 Gohm, as
the powered-down channels of the one-to-one range float. tt and ss_cold
then converged in both ranges, ss_hot five-way only, ff_cold one-to-one
only.

**disp at ss_hot: no operating point with the EMF 100 mV above the
threshold**, with the chain nodes held or not. Fix: the operating point is
found 0.5 mV below the threshold, where it converged at all four corners,
and the EMF steps to +100 mV at 3 ns, 17 ns before the first window; trip
starts the same way and its first window opens at 15 ns. disp at ss_hot
then gave 740 ps (748 before), at tt 550 ps.

**noise at ss_hot: no operating point 0.5 mV above the threshold.** The
same circuit converged with the source 0.5 mV below the threshold, 1 mV
above, and at it, at all four corners. Fix: the noise deck sets the source
0.5 mV below.

**Pad clamp followers reverse-biased through power-up.** With the
whole-circuit decks starting from power-up, the secondary clamp's base
node vb (4.7 pF, charged through the 90 kohm rhigh divider, a time
constant of about 0.42 us) is still low when the source EMF already
stands at its 1.8 V baseline: the twelve followers see 1.70 V of reverse
Vbe at 30 ns (stress, tt) and 1.70 V at ss_hot (main5), against the 1.0 V
of the vbe_rev_max row; from a DC start the figure was 0.89 V. The
sequencer reports ready at 690 ns, when vb has reached about 80% of its
level, so the first pulses of every whole-circuit deck meet a clamp not
yet at its bias. Fix: a start-up follower (hv NMOS, 100 um) from vdda
to vb, its gate at 2/3 vdda from a 435 kohm divider, lifts vb to within
about 0.6 V of its level in 30 ns and is off once vb settles (vb unchanged
to 1 mV at all four corners). A deck of the pad alone with the 20 ns ramp
(scratch, not kept) gave a worst reverse Vbe after 30 ns of 0.45 V at tt,
0.67 at ss_hot, 0.82 at ss_cold and 0.20 at ff_cold (1.67, 1.69, 1.72 and
1.63 V before); stress at ss_cold on the whole circuit gave 0.83 V.

**Mismatch samples of trip without an operating point.** Samples 2, 16
and 20 of 30 at tt (seeds 2, 16, 20) found no operating point from the
0.5 mV start, nor with ngspice's transient method (1 ns or 100 ps steps).
Started unpowered (supplies ramped in the deck, 150 ns to settle), sample
2 found it but stopped at a trip at 365 ns ('timestep too small' at the
pad's first clamp follower), and the figures of the samples that ran moved
(hysteresis 0.30 -> 0.35 mV for sample 1, 0.365 -> 0.433 mV at ss_hot):
the pad's clamp bias (vb, vcp, vcg, time constants near 0.4 us) was still
settling, and its current drifts through the 50 ohm source. The deck keeps
its DC start; offset_sigma stays open (listed). The same drift made iin's
figures wrong under ngspice's transient method (227 nA at +-200 mV on
route 0 at tt, against 14 from a DC start), so trip bounds it to a single
1 ns step and iin's figures come from DC starts only (its default fallback
failed where its operating point did).

**iin at tt: no operating point from +200 mV with the chains held.** Fix:
every threshold starts 0.5 mV above the input, without held nodes, and
reaches +200 mV at 2 ns, 58 ns before the first state's average.

## Model

**Chain deck without an operating point at tt.** The model's chain deck
(one discriminator chain and the bias generator, driven at the input
pair's outputs from the pair's level in the whole circuit, 3.14 V at tt)
found no operating point at tt: gmin and source stepping failed, and
ngspice's default transient method stopped with 'timestep too small'. A
scratch run at ss_hot from a 2.90 V level had converged. Fix: the deck starts from ngspice's
transient method with the sources ramped over 50 ns in 200 ns of 1 ns
steps, as the whole-circuit decks do; it then converged at tt in 44 s.
At ff_cold (3.48 V) that start stopped with 'timestep too small' too, and
100 ps steps found the operating point.

**3 pe deck without an operating point at ss_hot.** The model bench's
compare deck (dfo_analog on a 3 pe pulse) found no operating point at
ss_hot on the present circuit: gmin and source stepping failed, and
ngspice's transient method in 1 ns steps stopped with 'timestep too
small' at an npn13G2 of the extracted core (`signoff sim` run of commit
972a19f, whose deck is that of commit 730bfd5). 100 ps steps, as the
chain deck takes, found it at ss_hot (the deck alone, and the bench of
commit 73dba02: tot_error_ps = 20.8) but stopped at ss_cold, where 1 ns
steps find it. Fix: the bench runs the deck in 1 ns steps and, where its
operating point fails, again in 100 ps steps, keeping the failed log. The
cause was the one of recovery's failure below (the clamp collectors left
free by the fixture); with nc started at its idle level, as recovery now
does, the deck found its operating point in 1 ns steps at all four corners
(tot_error_ps 9.4, 26.9, 17.0 and 22.8 ps, `signoff sim signoff/dfo.toml
model` at the four corners), and no second try was needed.

**recovery at ss_hot: no operating point with the clamp collectors free.**
With the analog fixture no longer starting the pad's clamp collectors (nc),
for bw's one-to-one run at ff_cold, recovery at ss_hot gave no figure in the
clean-clone CI run of ca25d91: gmin and source stepping failed, and the
transient method in 1 ns steps stopped with 'timestep too small' at an npn
of a hysteresis stage. 100 ps steps found it at ss_hot (0.820 ns) but
stopped at ss_cold. Fix: recovery's own deck starts nc at its idle level,
as the fixture did before; with it recovery gave 0.820 ns at ss_hot and
0.825 ns at ss_cold (`signoff sim signoff/dfo.toml recovery`).

**make waves stopped before its plot.** With the stress events in main5,
the main5 run at tt prints hv_vgs_max (3.653 V, listed in signoff/pending),
and `signoff sim` exits non-zero on that missed row, so make stopped before
plotting (a fresh clone of 1b38ac3). Fix: the Makefile lets the run's exit
status pass and the plot fails only where the run left no waveforms.

**Whole-circuit benches without a figure at the hot crossed corners.**
Run at the eight crossed corners on commit 1463c73, the whole circuit's
iin, bw, disp, trip, recovery and noise gave no figure in 13 of 48 runs,
all at 105 C: no operating point at 3.6 V (sf_hot_high for all six;
fs_hot_high for iin, trip and noise; ss_hot_high for bw and recovery),
and 'timestep too small' within 25 ns at ff_hot_low (trip, recovery).
Every stop names the pad's first clamp follower, the netlist's first
npn13G2; tying its collectors to vdda did not move trip's stop, and
removing the followers moved the blame to the next npn. The circuit
powers up there in a transient from unpowered supplies. Not fixed: six
attempts at the benches' start (`doc/attempts/crossed_op.md`); the
missing figures are listed in `signoff/pending` (crossed_corners).
