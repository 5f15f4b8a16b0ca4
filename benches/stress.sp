stress: device stress under 10, 30 and 100 pe pulses, range change and power-down
* ============================================================================
* stress.sp              Device stress under large pulses and range changes
* ============================================================================

.param trst=30n tstop=1520n
.include top_fixture.inc
.include pulse.inc

* one-to-one at 1000 ns, power-down at 1400 ns
vrng   rng   0 pwl(0 0 {tramp} {vddl} 1000n {vddl} 1000.1n 0)
vpd    pd    0 pwl(0 0 1400n 0 1400.1n {vddl})

* 10, 30 and 100 pe, then 30 pe at the range change, 100 pe on the parked
* routes and 100 pe after power-down
bemf   emf   0 v = 1.8*min(time/{tramp}, 1) - (10*pmt(time-800n)
+ + 30*pmt(time-870n)
+ + 100*pmt(time-940n)
+ + 30*pmt(time-1010n)
+ + 100*pmt(time-1300n)
+ + 100*pmt(time-1440n))

* thresholds 1/3, 2/3, 1, 3 and 8 pe
vt0    t0    0 pwl(0 0 {tramp} {1.8-0.04/3})
vt1    t1    0 pwl(0 0 {tramp} {1.8-0.08/3})
vt2    t2    0 pwl(0 0 {tramp} {1.8-0.04})
vt3    t3    0 pwl(0 0 {tramp} {1.8-0.12})
vt4    t4    0 pwl(0 0 {tramp} {1.8-0.32})

* gear: with the trapezoidal rule the 100 pe pulse after power-down stopped
* the run at tt (timestep too small at the pad's first clamp follower)
* rshunt (0.36 nA at most) and gmin: every in_k floats in reset, and the
* operating point fails without them
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
* the step grows to 1 ns between events; truncation error (trtol=1) sets it at edges
.tran 1n {tstop} 0 1n

.meas tran fan_min_v min v(xtop.xana.fan) from=30n

.control
run
* stress measures of every npn13G2 and hv MOS, written by benches/soa.py
.include ../build/soa_top.inc
quit
.endc
.end
