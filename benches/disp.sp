disp: delay dispersion from 100 mV to 5 mV overdrive, five-way, both edges
* ============================================================================
* disp.sp                Delay dispersion from 100 mV to 5 mV overdrive
* ============================================================================

.include analog_fixture.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

* steps of 100 + Vod across a common 1.6 V threshold
* -100 mV at 20 ns, +100 at 40, -5 at 60, -100 at 80 (no crossing), +5 at 100
* The operating point is found 0.5 mV below the threshold, where it converged
* at every corner and +100 mV did not at ss_hot.
vemf   emf   0 pwl(0 1.5995 2n 1.5995 3n 1.7 20n 1.7 20.1n 1.5 40n 1.5 40.1n 1.7
+                  60n 1.7 60.1n 1.595 80n 1.595 80.1n 1.5 100n 1.5 100.1n 1.605)
rsrc   emf   pad 50
vthr   thr   0 1.6
rt0    thr   t0  1k
rt1    thr   t1  1k
rt2    thr   t2  1k
rt3    thr   t3  1k
rt4    thr   t4  1k
xa     pad t0 t1 t2 t3 t4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1 vin=1.6

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 10p 125n 0 100p

.control
* transient operating point, 50 ns source ramp in 200 ns of 1 ns steps
* Gmin and source stepping can fail here, and the default optran ran past 30 minutes.
optran 1 1 1 1n 200n 50n
run
set inner = xa.xana.xcore.in
.include disp_measure.inc
.endc
.end
