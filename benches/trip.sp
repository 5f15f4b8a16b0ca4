trip: offset and hysteresis at source levels, five-way
* ============================================================================
* trip.sp                Offset and hysteresis at source levels, five-way
* ============================================================================

.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
* triangle 15 mV about a common 1.6 V threshold, 0.1 mV/ns within 5 mV of it
* The 0.7 ns output delay adds about 0.14 mV to the hysteresis, so the figure
* errs high.  A slower ramp sits long at the hysteresis stage's fold, where
* ngspice stops with timestep too small.  A trip beyond 5 mV (3 sigma) is read
* on a fast segment and is less exact.  The operating point is found 0.5 mV
* below the threshold, as in noise and disp.
vemf   emf   0 pwl(0 1.5995 2n 1.5995 3n 1.615 20n 1.615 30n 1.605 130n 1.595 140n 1.585 160n 1.585
+                  170n 1.595 270n 1.605 280n 1.615)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1 vin=1.6

* trtol is left at its default: with trtol=1, mismatch sample 6 stopped at
* a trip ('timestep too small')
* Sparse 1.3 is kept: with KLU the run at ss_hot stopped at the first trip
.options method=gear reltol=1e-4 gmin=1e-10
.save emf thr vddl o0 o1 o2 o3 o4

.control
* where the operating point fails, ngspice's transient method ramps the
* sources over 500 ns and settles for 500 ns more
optran 1 1 1 1n 1u 500n

* step ceiling 100 ps: under 1 ns or 250 ps the run at ss_hot and most
* mismatch samples at tt stop at a trip ('timestep too small')
tran 1n 280n 0 100p
.include trip_measure.inc
.endc
.end
