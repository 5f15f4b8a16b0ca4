iin: static input current change between output states, both ranges
* ----------------------------------------------------------------------------
* The input sits at 1.6 V and the threshold moves, so the pad, route and
* clamps see one voltage and only the pair's current changes.  The first
* run is one-to-one and moves thr0 (route 0); the second is five-way and
* moves thr1 (the T-switch route 1) while the other thresholds sit 200 mV
* above the input.  Each state lasts 80 ns and the current is averaged
* over its last 20 ns; the largest change from the 20 ns before is
* printed as settle_na.  The -200 mV state lasts 200 ns: after the 400 mV
* step into it the input current was still moving by 25 nA in 20 ns at
* 60 to 80 ns (tt).
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.param five=0

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* thresholds: +200, -200, +50, -50, +10, -10 mV about the input, then
* the 1/3 pe threshold for the quiescent pair of states.  Every threshold
* starts just above the input and reaches +200 mV at 2 ns.  The start is
* where each run's operating point converged, at tt and ff_cold in op-only
* copies of this deck: 0.5 mV above in the one-to-one run, 1 mV in the
* five-way one.  From +200 mV it failed at tt on the drawn core; with the
* replica's collector keepers the five-way run failed from +0.5 mV, and
* the one-to-one run from +1 mV, at tt.
vtm    tm    0 pwl(0 {1.6005+0.0005*five} 2n 1.8 80n 1.8 82n 1.4 280n 1.4 282n 1.65 360n 1.65 362n 1.55 440n 1.55
+                  442n 1.61 520n 1.61 522n 1.59 600n 1.59 602n {1.8-0.04/3})
vtf    tf    0 pwl(0 {1.6005+0.0005*five} 2n 1.8)
bt0    t0    0 v = v(tm)*(1 - {five}) + v(tf)*{five}

* from 600 ns the input goes to the 1.8 V baseline, then to the peak of
* an 11 pe pulse
vemf   emf   0 pwl(0 1.6 600n 1.6 602n 1.8 700n 1.8 702n 1.36)
rsrc   emf   pad 50
rt0    t0    thr0 1k
rt1    tm    thr1 1k
rt2    tf    thr2 1k
rt3    tf    thr3 1k
rt4    tf    thr4 1k
xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five={five}

* The time step may grow to 1 ns between the threshold's steps: against a
* 100 ps ceiling every figure moved by under 0.02 nA at tt, and the run
* took 7 minutes instead of 22.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 50p 800n 0 1n

.control
.include iin_measure.inc
.endc
.end
