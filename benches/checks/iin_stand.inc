* ============================================================================
* iin_stand.inc          Stand-in with known input currents
* ============================================================================

* nA drawn on each side of the threshold, against its distance from the
* input in mV: a one-to-one, b five-way; a_peak from 426 mV on (the 11 pe peak)
.param a_hi0=110 a_hi26=100 a_hi200=106 a_lo0=125 a_lo26=129 a_lo200=120
.param a_peak={a_hi200}
.param b_hi0=210 b_hi26=200 b_hi200=205 b_lo0=245 b_lo26=250 b_lo200=230
* output levels, the up pass's extra current, a zig-zag, a spike at 200 us
* (-37 mV on the up pass), the run's end and output step, no five-way run
.param hi0=1.2 lo0=0 hi1=1.2 lo1=0 lag=0 jag=0 spike=0 tstop=307u step=0.5u fail=0
.param five=0 q={1 - five} pe=0.04

.include ../iin_sweep.inc

vddl   vddl  0 1.2
rsrc   emf   pad 50
bo0    o0    0   v = v(t0) > v(emf) ? hi0 : lo0
bo1    o1    0   v = v(tm) > v(emf) ? hi1 : lo1

* the current the pad draws, nA, flat beyond 200 mV
bsep   sep   0   v = 1000*(q*v(t0) + five*v(tm) - v(emf))
bhi    ih    0   v = q*pwl(v(sep), 0,a_hi0, 26,a_hi26, 200,a_hi200, 400,a_hi200, 426,a_peak, 1000,a_peak)
+                   + five*pwl(v(sep), 0,b_hi0, 26,b_hi26, 200,b_hi200, 1000,b_hi200)
blo    il    0   v = q*pwl(v(sep), -1000,a_lo200, -200,a_lo200, -26,a_lo26, 0,a_lo0)
+                   + five*pwl(v(sep), -1000,b_lo200, -200,b_lo200, -26,b_lo26, 0,b_lo0)
bin    pad   0   i = 1n*((v(sep) > 0 ? v(ih) : v(il)) + lag*(abs(v(role) - 2) < 0.5)
+                   + jag*sgn(cos(2*pi*time/1u)) + spike*(abs(time - 200u) < 0.1u))

* fine internal steps, so that the measure's 0.5 us grid reads the kinks
* exactly; with fail=1 the five-way run has no length and ngspice no circuit
.tran {step} {tstop*(1 - fail*five)} 0 0.05u

.control
.include ../iin_measure.inc
.endc
