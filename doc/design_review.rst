=====================================
duct-fanout design review of the plan
=====================================

1. Findings
===========

The plan was reviewed before any design work, by reviewers who had only the
requirements and the plan, working concrete cases by hand.  A second reading
of the plan added two cases (R2-1 and R2-2).  Each finding below has its
failing case, its severity, the fix now in the design, and the bench or test
that covers it.  The figures in the last column come from the runs named in
section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A replica tail steered by a step moves a full base current between
       input and threshold at each decision: 0.7 to 0.86 mV of hysteresis at
       ss_hot, and 155 to 200 nA of input current change at +-50 mV.
     - blocks
     - A degenerated 10 uA pair, driven through followers from the first
       stage's outputs, turns a1n - a1p back into a current split with the
       main pair's gain; each half is mirrored into a diode on the steering
       pair's source, so the replica's split follows the main pair's through
       the trip point with no step, and a 1 uA dead zone shuts the off side.
       No gate level tracks the replica emitters.  The change is judged
       over every static state of a threshold walk (DR-13, DR-19), where it
       misses at ss_hot.  A dc sweep of thr through in at four corners (block deck
       ``benches/blocks/core_iin.sp``) shows the input current varying by at
       most 62 nA over +-20 mV with no step (slope x 1.56 kohm under 0.004).
     - iin (delta_na), trip (hyst_mv), fault ``replica_polarity``
   * - DR-2
     - Transmission-gate terminals cost 21 to 31 ps per R_on at ss_hot; the
       five-way route fell to 260 to 385 MHz.
     - blocks
     - Gates sized near 400 ohm (NMOS 6 um, PMOS 18 um); route 0 is one
       gate; rppd 50 ohm or less.
     - bw (bw_5way_mhz, bw_1to1_mhz); disp
   * - DR-3
     - A 100 pe pulse pulls every in_k to about -0.85 V: reverse Vbe 1.9 V
       and 4.45 V of TG gate-source voltage.
     - damages devices
     - Secondary clamp after the rppd holds the fan-out node at 0.3 V or
       more.
     - main5's stress events (vbe_rev_max_v, hv_vgs_max_v, every corner)
   * - DR-4
     - An open route's in_k leaks to 0 V while thr_k stays high: 1.1 to
       1.5 V of reverse Vbe for as long as the range is held.
     - damages devices
     - A parking switch per channel ties in_k to thr_k while iso_k is high.
     - main5's stress events (one-to-one and power-down phases); main1
   * - DR-5
     - Closing four routes dumps charge into the fan-out node (110 mV dip);
       biased pairs on floating inputs drift.
     - degrades
     - Every range change blanks all outputs; a route closes before its
       pair is biased.
     - ctrl bench sequence checks; main5's stress events (range change under
       pulses)
   * - DR-6
     - The RC rail clamp lags a 1 us supply ramp and conducts hundreds of
       mA.
     - degrades
     - Supply ramps of 20 us or slower; startup ramps vdda in 20 us with
       the pad and clamp attached and prints the clamp's peak current.
     - startup (settle_ns, clamp_peak_ma)
   * - DR-7
     - Asynchronous reset set ser = 0 and the shunt on at once.
     - cosmetic
     - Reset clears both; iso rises on the first clock after release.
     - ctrl bench (reset and break-before-make checks)
   * - DR-8
     - The 1 pe threshold sits at the peak of a 1 pe pulse, so the peak-time
       estimate at 1 pe depends on sub-mV offsets.
     - can block
     - The estimate uses the highest threshold passed by 5 mV or more.
     - model bench (peak_rms_ps, every corner); tests/test_model.py
       (the choice of threshold and the estimate on a noiseless pulse)
   * - DR-9
     - About 59 whole-circuit runs of a 50-cycle wake would not fit CI.
     - degrades (CI)
     - Measurement benches use dfo_analog with a steady control word; the
       wake is 20 + 8 cycles.
     - CI run time, printed by .ci/run
   * - DR-10
     - The quiet case put thr4 at 1.358 V, below the stated threshold range.
     - cosmetic
     - Threshold range 1.3 to 1.8 V.
     - quiet
   * - R2-1
     - At 100 pe the replica device on the input (Q4) loses its current and
       its collector rises past a fixed cascode: Vce over 1.5 V, while the
       vce_max row came only from main5's 11 pe pulse.
     - damages devices
     - Every collector follows its own base (PMOS follower and NMOS
       cascode), so Vce stays near Vbe whatever the input does; main5,
       whose run holds the stress events, prints vce_max_v.
     - main5 (vce_max_v over the function pulses and the stress events,
       every corner)
   * - R2-2
     - Hysteresis was measured on route 0 alone, whose source resistance is
       the lowest; routes 1-4 add a second gate.
     - blocks
     - trip measures hysteresis on every channel of the five-way range
       (route 0 and the four T-switch routes) and reports the largest.
     - trip (hyst_mv)

   * - DR-11
     - disp timed each delay from in_k crossing thr_k, after the route, so
       any route, however slow, printed 30 to 40 ps; from the source the
       dispersion at tt was 486 to 528 ps.
     - a broken route passes
     - Every delay is timed from the source EMF crossing the threshold's
       EMF; the in_k-referred spread is printed only as a breakdown.  The
       transmission gates' PMOS wells sit at 0.7 vdda (about 2.1 V), which
       cuts their on-resistance and lifts the five-way route.
     - disp (dispersion_ps, every corner); the check deck of its measure
       lines (a known RC route)
   * - DR-12
     - trip, disp and recovery paired the first edges from t = 0 and
       started each worst at 0: a chattering or inverted output printed 0.
     - a chattering or inverted output passes
     - Each crossing is measured in its own window and gives a figure only
       if it is the only one there; each worst starts from the first
       channel.
     - check decks with chattering, inverted and unequal channels in both
       orders
   * - DR-13
     - iin judged only +-200 mV on channel 0, where the change is smallest.
     - the row is judged at its best point
     - The largest change between any two static states on either side,
       from +200 to -200 mV in 1 mV steps within +-90 mV, on route 0
       (one-to-one) and on a T-switch route (five-way), and between the
       baseline and an 11 pe peak at the 1/3 pe threshold.
     - iin (delta_na, every corner); fault ``replica_polarity``
   * - DR-14
     - edges.py accepted one rise and one fall anywhere in the pulse's
       window, in either order.
     - a late or inverted discriminator passes
     - The rise must come first, within a few ns of the EMF crossing the
       threshold, and the fall after the EMF crosses back.
     - tests of edges.py with inverted and late outputs
   * - DR-15
     - The measure lines of bw, disp, trip, iin and recovery had no
       known-answer check.
     - measures without tests
     - Each bench's measure lines live in an include file that a check
       deck of known answer also runs.
     - tests/ (check decks and the test that each bench includes them)
   * - DR-16
     - At ff_cold under a 100 pe pulse the replica Q4 of channels 3 and 4
       reached Vce 1.47 V; the pad clamp's cascode gate rose with vdda.
     - device past its rating
     - A 10 uA keeper from each replica collector to ground keeps the
       replica cascodes on, so a replica that cannot carry its steered
       tail no longer leaves its collector floating high.  The clamp
       cascode's gate is still a tap from vdda (its followers peak at
       1.00 V of Vce).
     - main5 (vce_max_v, every corner)
   * - DR-17
     - A level shifter's latch node fell to -0.48 V when its input fell:
       3.78 V (tt) and 4.11 V (ff_cold) of PMOS Vgs.
     - device over its rating
     - Each pull-down is driven by its own lv inverter that turns on fast
       and off slowly, so the held node stays held while the other falls:
       the latch node stays within 6 mV of vss.  At ff_cold the held node
       is still kicked 0.25 V above vdda, the T-switch middle nodes dip
       0.23 V below vss when their gates close, and the bias channels'
       switch sees 3.81 V; listed in signoff/pending.
     - main5's stress events (hv_vgs_max_v, every corner)
   * - DR-18
     - One whole-circuit transient took 13 minutes; CI took 55 to 68
       minutes.
     - degrades (CI)
     - Whole-circuit decks start unpowered and let the step grow to 1 ns
       between events (truncation error sets it at the edges); trip and
       iin save only their measured nodes; the core is simulated as
       Magic's extraction with fingers merged, dummies and floating metal
       removed (``layout/reduce.py``).  CI took 23.7 minutes in the run
       of 7226625 (runs section).
     - CI's time, printed by .ci/run; the README's table of bench times
   * - DR-19
     - The replica's steering, in triode, lags the main pair within +-30 mV
       of the threshold: 65 nA at ss_hot between iin's samples.
     - a binding row fails off the bench's points
     - Open; four attempts recorded.
     - iin (every corner); ``make crossed-whole``

2. Runs
=======

The figures quoted for the findings come from the schematic, in the
``signoff run signoff/dfo.toml`` of a clean clone's ``.ci/run`` on
2026-12-20, unless a line names another run.

- DR-1: iin at +-200 mV, 1.61 nA at tt, 8.30 at ss_hot, 0.49 at ss_cold,
  0.01 at ff_cold; hysteresis 0.36 mV at tt and 0.28 at ff_cold (trip, five
  channels); the planted fault ``replica_polarity`` gave 404 nA at tt and
  1240 nA at ss_hot, and its operating point did not converge at ss_cold
  and ff_cold, so sign-off does not yet count it as caught (listed in
  signoff/pending).  The block deck ``benches/blocks/core_iin.sp`` at the
  four corners (run while designing, by hand) gave a span of at most 62 nA
  through +-20 mV with no step.
- DR-2: bw_5way 939 MHz at tt, 755 at ss_cold, 1201 at ff_cold; ss_hot has
  no figure (operating point, listed in signoff/pending).
- DR-3 and DR-4: stress, reverse Vbe at most 0.89 V and Vce at most 1.47 V
  at tt, ss_cold and ff_cold; ss_hot stops at 1.46 us (listed).  The
  stacked pad clamp's devices see at most 2.62 V of oxide at tt.
- DR-5 and DR-7: ctrl bench, 0 failures and 0 unknown outputs; the planted
  fault ``ctrl_overlap`` is run by sign-off.
- DR-6: startup, 107 ns at tt (90 to 129 ns over the corners).
- DR-9: the CI run's time is printed by ``.ci/run``.
- DR-10: quiet, 0 edge errors at tt.
- R2-1: stress vce_max_v 1.37 V at tt, 1.29 at ss_cold, 1.47 at ff_cold;
  main5 vce_max_v 1.09 V at tt.
- R2-2: trip hyst_mv, channels 1 to 4 (T-switch routes) 0.36 mV and
  channel 0 0.34 mV at tt.

Runs for the review of the first cut (DR-11 to DR-18), each a
``signoff sim signoff/dfo.toml`` of one bench at one corner on the drawn,
extracted core unless a line says otherwise:

- DR-11: disp 547 ps at tt, 735 at ss_hot, 603 at ss_cold and 439 at
  ff_cold (clean-clone CI run of commit fea4f16, reduced extraction of the
  drawn core); row 700 ps.  The attempts are in
  ``doc/attempts/dispersion.md``; ss_hot stays in signoff/pending.  The
  check deck ``benches/checks/disp_check.sp`` times a known RC route.
- DR-12: ``tests/test_measures.py`` runs the check decks of trip, disp and
  recovery with chattering, inverted and reversed channels; no figure comes
  from a window without exactly one edge.  In the CI run of fea4f16 trip
  gave its hysteresis at all four corners (0.28, 0.37, 0.32 and 0.22 mV);
  3 of its 30 mismatch samples gave no figure
  (``doc/attempts/offset_sigma.md``).
- DR-13 and DR-19: iin in the clean-clone CI run of fa87ebf, largest change
  between any two static states from +200 to -200 mV on route 0
  (one-to-one) and route 1 (five-way): 20.2 nA at tt, 65.3 at ss_hot
  (states 27 mV either side of the threshold), 24.6 at ss_cold and 6.8 at
  ff_cold; with the quiescent pair (26.3, 59.0, 15.5 and 12.2 nA) the row's
  figure is 26.3, 65.3, 24.6 and 12.2 nA; 80.9 nA at ss, 3.6 V, 105 C
  (crossed-corner run of 1463c73, ``doc/crossed_corners.md``).
  With the planted replica_polarity fault iin gave 401.9 nA at tt, 273.5 at
  ss_cold, 101.9 at ff_cold and no figure at ss_hot; sign-off counts the
  fault as catching nothing while the row misses at ss_hot.  The attempts
  at the steering are in ``doc/attempts/iin_change.md``.
- DR-14: tests of edges.py with inverted, late and early outputs, with a
  power-up left out before ``--start`` and the rows after ``--stop`` left
  out; in the CI run of fea4f16 main5 and main1 gave 0 edge errors at all
  four corners and quiet 0 at tt.
- DR-15: ``tests/test_measures.py`` and ``tests/test_core_bw.py``, with the
  test that each bench's control section is its measure include.
- DR-16: main5 (its stress events) in the CI run of fea4f16, with a
  10 uA keeper on each replica collector: Vce 1.091 V at tt, 1.057 at
  ss_hot, 1.061 at ss_cold and 1.238 at ff_cold (1.522 at ff_cold before);
  attempts in ``doc/attempts/vce_stress.md``.
- DR-17: main5 (its stress events) in the CI run of fea4f16: hv gate
  voltage 3.653 V at tt, 3.310 at ss_hot, 3.320 at ss_cold and 3.976 at
  ff_cold; open.  Three attempts in ``doc/attempts/hv_vgs.md``.
- DR-18: whole-circuit decks start unpowered, step up to 1 ns between
  events, and run with Gear's method; the core is simulated as Magic's
  extraction reduced by ``layout/reduce.py`` (1046 to 331 devices).  The
  stress bench's runs, which signoff started last, are now main5's second
  half, so the wake is simulated once.  The clean-clone CI run of fea4f16
  took 51.2 minutes and that of 7226625 23.7 minutes, within the 45
  aimed at, with the unchanged decks 2.2 to 2.6 times faster
  (``doc/attempts/ci_time.md``).
- Found in these runs: the pad clamp's followers saw 1.6 to 1.7 V of
  reverse Vbe during power-up before their base bias settled.  A start-up
  follower on vb fixed it: vbe_rev_max 0.562 V at tt, 0.795 at ss_hot,
  0.830 at ss_cold and 0.365 at ff_cold in the CI run of fea4f16.
