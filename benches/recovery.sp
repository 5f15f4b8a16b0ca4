recovery: return of every discriminator after a 10 pe overdrive, five-way
* ============================================================================
* recovery.sp            Discriminator return after a 10 pe overdrive
* ============================================================================

.include analog_fixture.inc
.include pulse.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
* 1.5 pe for reference, then 10 pe (400 mV) far beyond every threshold
bemf   emf   0 v = 1.8 - (1.5*pmt(time-10n) + 10*pmt(time-60n))
rsrc   emf   pad 50
vt0    t0    0 {1.8-0.04/3}
vt1    t1    0 {1.8-0.08/3}
vt2    t2    0 {1.8-0.04}
vt3    t3    0 {1.8-0.12}
vt4    t4    0 {1.8-0.32}
rt0    t0    thr0 1k
rt1    t1    thr1 1k
rt2    t2    thr2 1k
rt3    t3    thr3 1k
rt4    t4    thr4 1k
xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five=1
* the pad's clamp collectors start at their idle level: left free, the
* operating point at ss_hot failed ('timestep too small' at a hysteresis
* stage's npn), and with 100 ps transient steps the one at ss_cold did
.nodeset v(xa.xana.xpad.nc)={0.8+0.503*(vdd-1.5)}

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 20p 120n 0 100p

.control
* transient operating point, 50 ns source ramp in 200 ns of 1 ns steps
* Gmin and source stepping can fail here, and the default optran ran past 30 minutes.
optran 1 1 1 1n 200n 50n
run
set inner = xa.xana.xcore.in
.include recovery_measure.inc
.endc
.end
