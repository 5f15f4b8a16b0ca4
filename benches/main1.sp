main1: one-to-one range, thr0 stepped through the five thresholds
* ============================================================================
* main1.sp               One-to-one range, five thresholds on thr0
* ============================================================================

.param trst=30n tstop=1490n
.include top_fixture.inc
.include pulse.inc

vrng   rng   0 0
vpd    pd    0 0

* 1.5 pe and 11 pe pulses 70 ns apart, two at each threshold
bemf   emf   0 v = 1.8*min(time/{tramp}, 1) - (1.5*pmt(time-800n)
+ + 11*pmt(time-870n)
+ + 1.5*pmt(time-940n)
+ + 11*pmt(time-1010n)
+ + 1.5*pmt(time-1080n)
+ + 11*pmt(time-1150n)
+ + 1.5*pmt(time-1220n)
+ + 11*pmt(time-1290n)
+ + 1.5*pmt(time-1360n)
+ + 11*pmt(time-1430n))

* thr0 steps 1/3, 2/3, 1, 3, 8 pe; the idle channels' thresholds at 1.6 V
vt0    t0    0 pwl(0 0 {tramp} {1.8-0.04/3}
+ 910n {1.8-0.04/3} 911n {1.8-0.08/3}
+ 1050n {1.8-0.08/3} 1051n {1.8-0.04}
+ 1190n {1.8-0.04} 1191n {1.8-0.12}
+ 1330n {1.8-0.12} 1331n {1.8-0.32})
* channels 1-4 are powered down and must stay low
vt1    t1    0 pwl(0 0 {tramp} 1.6)
vt2    t2    0 pwl(0 0 {tramp} 1.6)
vt3    t3    0 pwl(0 0 {tramp} 1.6)
vt4    t4    0 pwl(0 0 {tramp} 1.6)

* gear: with the trapezoidal rule and the 1 ns ceiling, main1 and main5 at
* ss_hot stopped with 'timestep too small' in a pulse
* rshunt (0.36 nA at most) and gmin: every in_k floats in reset, and the
* operating point fails without them
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
* the step grows to 1 ns between events; truncation error (trtol=1) sets it at edges
.tran 1n {tstop} 0 1n
* power drawn from both supplies, 1 V per mW
bpow   pw    0 v = -1e3*(v(vdda)*i(vdda) + v(vddl)*i(vddl))
.save emf vddl t0 out0 t1 out1 t2 out2 t3 out3 t4 out4 pw

.meas tran power_mw  avg v(pw) from=760n to=795n

.control
run
wrdata edges.txt v(emf) v(vddl) v(t0) v(out0) v(t1) v(out1) v(t2) v(out2) v(t3) v(out3) v(t4) v(out4)
quit
.endc
.end
