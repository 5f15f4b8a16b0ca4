* ============================================================================
* iin_stand.inc : stand-in with known input currents, for iin_measure.inc
* ============================================================================
* The iin bench's sources and timing.  In place of the circuit a current
* source draws a1..a8 nA in the one-to-one run's states and b1..b6 nA in
* the five-way run's, and PWLs stand for out0 and out1.  The states
* alternate threshold above, below, above ... the input, so each run's
* answer is the largest |a_i - a_j| with i odd and j even.  The first
* run's sixth state ramps by d6 nA over its last 40 ns, so its mean over
* the last 20 ns is a6 + 3/4 d6 and it moved d6/2 from the 20 ns before
* (settle_na).  hi0 and hi1
* are the outputs' levels while the threshold is above the input (vddl
* when right), lo0 and lo1 their levels below it.

.param a1=100 a2=125 a3=104 a4=118 a5=96 a6=112 a7=150 a8=161
.param b1=200 b2=240 b3=210 b4=250 b5=205 b6=230
.param hi0=1.2 lo0=0 hi1=1.2 lo1=0 d6=4 tstop=800n five=0

vddl   vddl  0 1.2
vtm    tm    0 pwl(0 1.8 100n 1.8 102n 1.4 200n 1.4 202n 1.65 300n 1.65 302n 1.55
+                  400n 1.55 402n 1.61 500n 1.61 502n 1.59 600n 1.59 602n {1.8-0.04/3})
vemf   emf   0 pwl(0 1.6 600n 1.6 602n 1.8 700n 1.8 702n 1.36)
rsrc   emf   pad 50

* input current, nA
iin    pad   0   pwl(0 {ia(a1,b1)} 100n {ia(a1,b1)} 102n {ia(a2,b2)} 200n {ia(a2,b2)}
+                    202n {ia(a3,b3)} 300n {ia(a3,b3)} 302n {ia(a4,b4)} 400n {ia(a4,b4)}
+                    402n {ia(a5,b5)} 500n {ia(a5,b5)} 502n {ia(a6,b6)} 560n {ia(a6,b6)}
+                    600n {ia(a6+d6,b6)} 602n {ia(a7,b6)} 700n {ia(a7,b6)} 702n {ia(a8,b6)})
.func ia(one, all) {1n*(one*(1 - five) + all*five)}

* outputs: high while the threshold is above the input
vo0    o0    0   pwl(0 {hi0} 100n {hi0} 101n {lo0} 200n {lo0} 201n {hi0} 300n {hi0} 301n {lo0}
+                    400n {lo0} 401n {hi0} 500n {hi0} 501n {lo0} 600n {lo0} 701n {lo0} 702n {hi0})
vo1    o1    0   pwl(0 {hi1} 100n {hi1} 101n {lo1} 200n {lo1} 201n {hi1} 300n {hi1} 301n {lo1}
+                    400n {lo1} 401n {hi1} 500n {hi1} 501n {lo1})

.tran 1n {tstop} 0 1n

.control
.include ../iin_measure.inc
.endc
