trip: offset and hysteresis at source levels, five-way
* ----------------------------------------------------------------------------
* A triangle of the source EMF, 15 mV either side of a common 1.6 V
* threshold, at 0.25 mV/ns within 5 mV of it and fast outside: the output
* delay (0.7 to 1 ns) moves each trip level by 0.18 to 0.25 mV, which adds
* 0.35 to 0.5 mV to the hysteresis; the figure errs high.  A slower ramp sits long
* at the hysteresis stage's fold, where ngspice stops with 'timestep too
* small'.  A trip beyond 5 mV (3 sigma of offset) is read on a
* fast segment and is less exact.  Offset
* from route 0, whose DC source resistance is the same in both ranges;
* hysteresis on every route, T-switch routes included, the largest reported.
* ----------------------------------------------------------------------------
.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
vemf   emf   0 pwl(0 1.615 20n 1.615 26n 1.605 66n 1.595 72n 1.585 84n 1.585
+                  90n 1.595 130n 1.605 136n 1.615)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1

* held start: the EMF starts 15 mV above the threshold, so each chain
* starts with its input side low; the levels are held for the operating
* point and released at t = 0
.ic v(xa.xana.a1p0)={vdd-0.31} v(xa.xana.a1n0)={vdd}
+   v(xa.xana.xd0.g1p)={vdd-0.31} v(xa.xana.xd0.g1n)={vdd}
+   v(xa.xana.xd0.g2p)={vdd-0.31} v(xa.xana.xd0.g2n)={vdd}
+   v(xa.xana.xd0.hp)={vdd-0.31}  v(xa.xana.xd0.hn)={vdd}
.ic v(xa.xana.a1p1)={vdd-0.31} v(xa.xana.a1n1)={vdd}
+   v(xa.xana.xd1.g1p)={vdd-0.31} v(xa.xana.xd1.g1n)={vdd}
+   v(xa.xana.xd1.g2p)={vdd-0.31} v(xa.xana.xd1.g2n)={vdd}
+   v(xa.xana.xd1.hp)={vdd-0.31}  v(xa.xana.xd1.hn)={vdd}
.ic v(xa.xana.a1p2)={vdd-0.31} v(xa.xana.a1n2)={vdd}
+   v(xa.xana.xd2.g1p)={vdd-0.31} v(xa.xana.xd2.g1n)={vdd}
+   v(xa.xana.xd2.g2p)={vdd-0.31} v(xa.xana.xd2.g2n)={vdd}
+   v(xa.xana.xd2.hp)={vdd-0.31}  v(xa.xana.xd2.hn)={vdd}
.ic v(xa.xana.a1p3)={vdd-0.31} v(xa.xana.a1n3)={vdd}
+   v(xa.xana.xd3.g1p)={vdd-0.31} v(xa.xana.xd3.g1n)={vdd}
+   v(xa.xana.xd3.g2p)={vdd-0.31} v(xa.xana.xd3.g2n)={vdd}
+   v(xa.xana.xd3.hp)={vdd-0.31}  v(xa.xana.xd3.hn)={vdd}
.ic v(xa.xana.a1p4)={vdd-0.31} v(xa.xana.a1n4)={vdd}
+   v(xa.xana.xd4.g1p)={vdd-0.31} v(xa.xana.xd4.g1n)={vdd}
+   v(xa.xana.xd4.g2p)={vdd-0.31} v(xa.xana.xd4.g2n)={vdd}
+   v(xa.xana.xd4.hp)={vdd-0.31}  v(xa.xana.xd4.hn)={vdd}


.options method=gear reltol=1e-4 trtol=1 gmin=1e-10
.tran 1n 136n 0 100p
.save emf thr vddl o0 o1 o2 o3 o4

.control
run
.include trip_measure.inc
.endc
.end
