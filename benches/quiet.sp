quiet: 11 pe pulse, four discriminators toggle, the fifth stays quiet
* ============================================================================
* quiet.sp               11 pe pulse, the fifth discriminator quiet
* ============================================================================

.param trst=30n tp1=800n tstop=860n
.include top_fixture.inc
.include pulse.inc

vrng   rng   0 pwl(0 0 {tramp} {vddl})
vpd    pd    0 0

bemf   emf   0 v = 1.8*min(time/{tramp}, 1) - 11*pmt(time-{tp1})

* thresholds 1/3, 2/3, 1, 3 pe and 2 mV beyond the peak
vt0    t0    0 pwl(0 0 {tramp} {1.8-0.04/3})
vt1    t1    0 pwl(0 0 {tramp} {1.8-0.08/3})
vt2    t2    0 pwl(0 0 {tramp} {1.8-0.04})
vt3    t3    0 pwl(0 0 {tramp} {1.8-0.12})
vt4    t4    0 pwl(0 0 {tramp} 1.358)

* gear: with the trapezoidal rule and the 1 ns ceiling, main1 and main5 at
* ss_hot stopped with 'timestep too small' in a pulse
* rshunt (0.36 nA at most) and gmin: every in_k floats in reset, and the
* operating point fails without them
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
* the step grows to 1 ns between events; truncation error (trtol=1) sets it at edges
.tran 1n {tstop} 0 1n
.save emf vddl t0 out0 t1 out1 t2 out2 t3 out3 t4 out4

.control
run
wrdata edges.txt v(emf) v(vddl) v(t0) v(out0) v(t1) v(out1) v(t2) v(out2) v(t3) v(out3) v(t4) v(out4)
quit
.endc
.end
