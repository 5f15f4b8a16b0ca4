iin: static input current change between output states, both ranges
* ============================================================================
* iin.sp                 Input current change between output states, both ranges
* ============================================================================

.include analog_fixture.inc
.param five=0

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* thresholds +200, -200, +50, -50, +10, -10 mV about the input, then 1/3 pe
* The input stays at 1.6 V and the threshold moves, so only the pair's
* current changes.  Every threshold starts 1 mV above the input and reaches
* +200 mV at 2 ns: with the replica's collector keepers the five-way
* operating point failed from +0.5 mV at tt, and from +200 mV it failed at
* tt on the drawn core.
* The -200 mV state lasts 200 ns, because after its 400 mV step the current
* still moved by 25 nA in 20 ns at 60 to 80 ns (tt).
vtm    tm    0 pwl(0 1.601 2n 1.8 80n 1.8 82n 1.4 280n 1.4 282n 1.65 360n 1.65 362n 1.55 440n 1.55
+                  442n 1.61 520n 1.61 522n 1.59 600n 1.59 602n {1.8-0.04/3})
vtf    tf    0 pwl(0 1.601 2n 1.8)                      $ idle thresholds
bt0    t0    0 v = v(tm)*(1 - {five}) + v(tf)*{five}

* quiescent pair: the 1.8 V baseline, then an 11 pe peak
vemf   emf   0 pwl(0 1.6 600n 1.6 602n 1.8 700n 1.8 702n 1.36)
rsrc   emf   pad 50
rt0    t0    thr0 1k
rt1    tm    thr1 1k
rt2    tf    thr2 1k
rt3    tf    thr3 1k
rt4    tf    thr4 1k
* Both runs start from the five-way operating point: one-to-one's failed
* at ss_hot with every start tried, and its range is taken at 2 ns.
xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five={five} vin=1.6
+      from=1 tsw=2n

* 1 ns step ceiling: against 100 ps every figure moved by under 0.02 nA at
* tt, and the run took 7 minutes instead of 22
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 50p 800n 0 1n

.control
.include iin_measure.inc
.endc
.end
