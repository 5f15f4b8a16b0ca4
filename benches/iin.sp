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
* the 1/3 pe threshold for the quiescent pair of states
vtm    tm    0 pwl(0 1.8 80n 1.8 82n 1.4 280n 1.4 282n 1.65 360n 1.65 362n 1.55 440n 1.55
+                  442n 1.61 520n 1.61 522n 1.59 600n 1.59 602n {1.8-0.04/3})
vtf    tf    0 1.8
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

* Each run starts with every threshold above the input, where each chain's
* p side sits at vdda and its n side one load drop (0.31 V) below, and a
* channel powered down sits at vdda.  The operating point is found with
* these nodes held there, and they are let go at the start: with the
* replica steered the wrong way it did not converge at ss_cold and
* ff_cold otherwise, nor at ff_cold with them only as .nodeset.
.ic v(xa.xana.a1p0)={vdd} v(xa.xana.a1n0)={vdd-0.31}
+        v(xa.xana.xd0.g1p)={vdd} v(xa.xana.xd0.g1n)={vdd-0.31}
+        v(xa.xana.xd0.g2p)={vdd} v(xa.xana.xd0.g2n)={vdd-0.31}
+        v(xa.xana.xd0.hp)={vdd}  v(xa.xana.xd0.hn)={vdd-0.31}
.ic v(xa.xana.a1p1)={vdd} v(xa.xana.a1n1)={vdd-0.31*five}
+        v(xa.xana.xd1.g1p)={vdd} v(xa.xana.xd1.g1n)={vdd-0.31*five}
+        v(xa.xana.xd1.g2p)={vdd} v(xa.xana.xd1.g2n)={vdd-0.31*five}
+        v(xa.xana.xd1.hp)={vdd}  v(xa.xana.xd1.hn)={vdd-0.31*five}
.ic v(xa.xana.a1p2)={vdd} v(xa.xana.a1n2)={vdd-0.31*five}
+        v(xa.xana.xd2.g1p)={vdd} v(xa.xana.xd2.g1n)={vdd-0.31*five}
+        v(xa.xana.xd2.g2p)={vdd} v(xa.xana.xd2.g2n)={vdd-0.31*five}
+        v(xa.xana.xd2.hp)={vdd}  v(xa.xana.xd2.hn)={vdd-0.31*five}
.ic v(xa.xana.a1p3)={vdd} v(xa.xana.a1n3)={vdd-0.31*five}
+        v(xa.xana.xd3.g1p)={vdd} v(xa.xana.xd3.g1n)={vdd-0.31*five}
+        v(xa.xana.xd3.g2p)={vdd} v(xa.xana.xd3.g2n)={vdd-0.31*five}
+        v(xa.xana.xd3.hp)={vdd}  v(xa.xana.xd3.hn)={vdd-0.31*five}
.ic v(xa.xana.a1p4)={vdd} v(xa.xana.a1n4)={vdd-0.31*five}
+        v(xa.xana.xd4.g1p)={vdd} v(xa.xana.xd4.g1n)={vdd-0.31*five}
+        v(xa.xana.xd4.g2p)={vdd} v(xa.xana.xd4.g2n)={vdd-0.31*five}
+        v(xa.xana.xd4.hp)={vdd}  v(xa.xana.xd4.hn)={vdd-0.31*five}

* The time step may grow to 1 ns between the threshold's steps: against a
* 100 ps ceiling every figure moved by under 0.02 nA at tt, and the run
* took 7 minutes instead of 22.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 50p 800n 0 1n

.control
.include iin_measure.inc
.endc
.end
