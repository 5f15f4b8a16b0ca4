recovery: return of every discriminator after a 10 pe overdrive, five-way
* ----------------------------------------------------------------------------
* A 10 pe pulse (400 mV at the peak) drives the five thresholds (1/3, 2/3,
* 1, 3 and 8 pe) far beyond.  Recovery is the time from the discriminator
* input recrossing its threshold on the pulse's tail to out_k at vddl/2; the
* worst channel is printed.  For comparison the same delay after a 1.5 pe
* pulse is printed for channel 0.
* ----------------------------------------------------------------------------
.include analog_fixture.inc
.include pulse.inc

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}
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

.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 20p 120n 0 100p

.control
* Where gmin and source stepping fail, ngspice's transient method finds the
* operating point: sources ramped from 0 over 50 ns, 200 ns in 1 ns steps
* (its default, 10 us in 100 ns steps, ran past 30 minutes)
optran 1 1 1 1n 200n 50n
run
set inner = xa.xana.xcore.in
.include recovery_measure.inc
.endc
.end
