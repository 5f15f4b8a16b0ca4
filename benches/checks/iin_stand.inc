* ============================================================================
* iin_stand.inc : stand-in with known input currents, for iin_measure.inc
* ============================================================================
* The iin bench's sources and timing.  In place of the circuit a current
* source draws a1..a8 nA in the one-to-one run's states and b1..b6 nA in
* the five-way run's, and PWLs stand for out0 and out1.  The states
* alternate threshold above, below, above ... the input, so each run's
* answer is the largest |a_i - a_j| with i odd and j even.  hi0 and hi1
* are the outputs' levels while the threshold is above the input (vddl
* when right), lo0 and lo1 their levels below it.

.param a1=100 a2=125 a3=104 a4=118 a5=96 a6=112 a7=150 a8=161
.param b1=200 b2=240 b3=210 b4=250 b5=205 b6=230
.param hi0=1.2 lo0=0 hi1=1.2 lo1=0 tstop=480n five=0

vddl   vddl  0 1.2
vtm    tm    0 pwl(0 1.8 60n 1.8 62n 1.4 120n 1.4 122n 1.65 180n 1.65 182n 1.55
+                  240n 1.55 242n 1.61 300n 1.61 302n 1.59 360n 1.59 362n {1.8-0.04/3})
vemf   emf   0 pwl(0 1.6 360n 1.6 362n 1.8 420n 1.8 422n 1.36)
rsrc   emf   pad 50

* input current, nA
iin    pad   0   pwl(0 {ia(a1,b1)} 60n {ia(a1,b1)} 62n {ia(a2,b2)} 120n {ia(a2,b2)}
+                    122n {ia(a3,b3)} 180n {ia(a3,b3)} 182n {ia(a4,b4)} 240n {ia(a4,b4)}
+                    242n {ia(a5,b5)} 300n {ia(a5,b5)} 302n {ia(a6,b6)} 360n {ia(a6,b6)}
+                    362n {ia(a7,b6)} 420n {ia(a7,b6)} 422n {ia(a8,b6)})
.func ia(one, all) {1n*(one*(1 - five) + all*five)}

* outputs: high while the threshold is above the input
vo0    o0    0   pwl(0 {hi0} 60n {hi0} 61n {lo0} 120n {lo0} 121n {hi0} 180n {hi0} 181n {lo0}
+                    240n {lo0} 241n {hi0} 300n {hi0} 301n {lo0} 360n {lo0} 421n {lo0} 422n {hi0})
vo1    o1    0   pwl(0 {hi1} 60n {hi1} 61n {lo1} 120n {lo1} 121n {hi1} 180n {hi1} 181n {lo1}
+                    240n {lo1} 241n {hi1} 300n {hi1} 301n {lo1})

.tran 1n {tstop} 0 1n

.control
.include ../iin_measure.inc
.endc
