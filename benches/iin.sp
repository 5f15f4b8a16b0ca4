iin: static input current change between output states, both ranges
* ============================================================================
* iin.sp                 Input current change between output states, swept
* ============================================================================

.include analog_fixture.inc
.param five=0 q={1 - five} pe=0.04

vdda   vdda  0 {vdd}
vddl   vddl  0 {vddl}

.include iin_sweep.inc

* ---------------------------------------------------------------- circuit
rsrc   emf   pad 50
rt0    t0    thr0 1k
rt1    tm    thr1 1k
rt2    tf    thr2 1k
rt3    tf    thr3 1k
rt4    tf    thr4 1k
* Both runs start from the five-way operating point: one-to-one's failed
* at ss_hot with every start tried, and its range is taken at 2 ns.  thr1
* hangs from tm itself: through a copy of it, the operating point at ff_cold
* failed.
xa     pad thr0 thr1 thr2 thr3 thr4 o0 o1 o2 o3 o4 vdda vddl 0 dfo_bench_analog five={five} vin=1.6
+      from=1 tsw=2n

* output every 0.5 us, and no longer step: 1 mV of threshold at 2 mV/us
.options method=gear reltol=1e-4 trtol=1 rshunt=1e10 gmin=1e-10
.tran 0.5u 307u 0 0.5u

.control
.include iin_measure.inc
.endc
.end
