disp: delay dispersion from 100 mV to 5 mV overdrive, five-way, both edges
* ----------------------------------------------------------------------------
* Each delay runs from the source EMF crossing the threshold's EMF to out_k
* at vddl/2, so the route's settling counts: a 5 mV step reaches in_k
* about 2.35 route time constants later than a 100 mV one.  The delays
* from in_k crossing thr_k are printed as a breakdown (chain_dispersion_ps).
* ----------------------------------------------------------------------------
.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* steps of 100 + Vod across a common 1.6 V threshold
* 20 ns down to -100 mV, 40 ns up to +100 mV, 60 ns down to -5 mV,
* 80 ns on to -100 mV (no crossing), 100 ns up to +5 mV.  The operating
* point is found 0.5 mV below the threshold (converged at every corner,
* where +100 mV did not at ss_hot); the EMF then rises to +100 mV at 3 ns
* and the chains settle for 17 ns before the first step.
vemf   emf   0 pwl(0 1.5995 2n 1.5995 3n 1.7 20n 1.7 20.1n 1.5 40n 1.5 40.1n 1.7
+                  60n 1.7 60.1n 1.595 80n 1.595 80.1n 1.5 100n 1.5 100.1n 1.605)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 10p 125n 0 100p

.control
* Where gmin and source stepping fail, ngspice's transient method finds the
* operating point: sources ramped from 0 over 50 ns, 200 ns in 1 ns steps
* (its default, 10 us in 100 ns steps, ran past 30 minutes)
optran 1 1 1 1n 200n 50n
run
set inner = xa.xana.xcore.in
.include disp_measure.inc
.endc
.end
