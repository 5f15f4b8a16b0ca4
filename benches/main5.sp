main5: five-way range, 1.5 pe and 11 pe pulses after reset and wake
* ============================================================================
* main5.sp               Five-way range, pulses after reset and wake
* ============================================================================

.param trst=30n tp1=800n tp2=860n tstop=920n
.include top_fixture.inc
.include pulse.inc

vrng   rng   0 pwl(0 0 {tramp} {vddl})
vpd    pd    0 0

bemf   emf   0 v = 1.8*min(time/{tramp}, 1) - (1.5*pmt(time-{tp1})
+                              + 11*pmt(time-{tp2}))

* thresholds 1/3, 2/3, 1, 3 and 8 pe
vt0    t0    0 pwl(0 0 {tramp} {1.8-0.04/3})
vt1    t1    0 pwl(0 0 {tramp} {1.8-0.08/3})
vt2    t2    0 pwl(0 0 {tramp} {1.8-0.04})
vt3    t3    0 pwl(0 0 {tramp} {1.8-0.12})
vt4    t4    0 pwl(0 0 {tramp} {1.8-0.32})

* gear: with the trapezoidal rule and the 1 ns ceiling, main1 and main5 at
* ss_hot stopped with 'timestep too small' in a pulse
* rshunt (0.36 nA at most) and gmin: every in_k floats in reset, and the
* operating point fails without them
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
* the step grows to 1 ns between events; truncation error (trtol=1) sets it at edges
.tran 1n {tstop} 0 1n

.meas tran ready_s   when v(ready)={vddl/2} rise=1
.meas tran power_mw  avg par('-1e3*(v(vdda)*i(vdda) + v(vddl)*i(vddl))') from=760n to=795n

.control
run
* stress measures of every npn13G2 and hv MOS, written by benches/soa.py
.include ../build/soa_top.inc
wrdata edges.txt v(emf) v(vddl) v(t0) v(out0) v(t1) v(out1) v(t2) v(out2) v(t3) v(out3) v(t4) v(out4)
quit
.endc
.end
