main5: five-way range, pulses after reset and wake, then device stress
* ============================================================================
* main5.sp               Five-way pulses, then stress and range change
* ============================================================================

* The stress events follow the function pulses in the same run, so the
* wake is simulated once for both.
.param trst=30n tp1=800n tp2=860n tstop=1650n
.include top_fixture.inc
.include pulse.inc

* one-to-one at 1130 ns, power-down at 1530 ns
vrng   rng   0 pwl(0 0 {tramp} {vddl} 1130n {vddl} 1130.1n 0)
vpd    pd    0 pwl(0 0 1530n 0 1530.1n {vddl})

* function: 1.5 and 11 pe (edges judged to 926 ns)
* stress: 10, 30 and 100 pe, then 30 pe at the range change, 100 pe on the
* parked routes and 100 pe after power-down
bemf   emf   0 v = 1.8*min(time/{tramp}, 1) - (1.5*pmt(time-{tp1})
+                              + 11*pmt(time-{tp2})
+ + 10*pmt(time-930n)
+ + 30*pmt(time-1000n)
+ + 100*pmt(time-1070n)
+ + 30*pmt(time-1140n)
+ + 100*pmt(time-1430n)
+ + 100*pmt(time-1570n))

* thresholds 1/3, 2/3, 1, 3 and 8 pe
vt0    t0    0 pwl(0 0 {tramp} {1.8-0.04/3})
vt1    t1    0 pwl(0 0 {tramp} {1.8-0.08/3})
vt2    t2    0 pwl(0 0 {tramp} {1.8-0.04})
vt3    t3    0 pwl(0 0 {tramp} {1.8-0.12})
vt4    t4    0 pwl(0 0 {tramp} {1.8-0.32})

* gear: with the trapezoidal rule and the 1 ns ceiling, main1 and main5 at
* ss_hot stopped with 'timestep too small' in a pulse, and the 100 pe pulse
* after power-down stopped the run at tt (pad's first clamp follower)
* rshunt (0.36 nA at most) and gmin: every in_k floats in reset, and the
* operating point fails without them
* klu: factor and solve 26 s against Sparse's 37 s of 216 s at tt
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10 klu
* the step grows to 1 ns between events; truncation error (trtol=1) sets it at edges
.tran 1n {tstop} 0 1n

.meas tran ready_s   when v(ready)={vddl/2} rise=1
.meas tran power_mw  avg par('-1e3*(v(vdda)*i(vdda) + v(vddl)*i(vddl))') from=760n to=795n
.meas tran fan_min_v min v(xtop.xana.fan) from=30n

.control
run
* stress measures of every npn13G2 and hv MOS, written by benches/soa.py
.include ../build/soa_top.inc
wrdata edges.txt v(emf) v(vddl) v(t0) v(out0) v(t1) v(out1) v(t2) v(out2) v(t3) v(out3) v(t4) v(out4)
quit
.endc
.end
