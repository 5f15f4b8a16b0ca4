* ============================================================================
* iin_stand.inc          Stand-in with known input currents
* ============================================================================

* nA in each state, a one-to-one and b five-way, threshold above the input in odd states
* The sixth state ramps by d6 over its last 40 ns, so it moves d6/2 in 20 ns.
.param a1=100 a2=125 a3=104 a4=118 a5=96 a6=112 a7=150 a8=161
.param b1=200 b2=240 b3=210 b4=250 b5=205 b6=230
.param hi0=1.2 lo0=0 hi1=1.2 lo1=0 d6=4 tstop=800n five=0

vddl   vddl  0 1.2
vtm    tm    0 pwl(0 1.8 80n 1.8 82n 1.4 280n 1.4 282n 1.65 360n 1.65 362n 1.55 440n 1.55
+                  442n 1.61 520n 1.61 522n 1.59 600n 1.59 602n {1.8-0.04/3})
vemf   emf   0 pwl(0 1.6 600n 1.6 602n 1.8 700n 1.8 702n 1.36)
rsrc   emf   pad 50

* input current, nA
iin    pad   0   pwl(0 {ia(a1,b1)} 80n {ia(a1,b1)} 82n {ia(a2,b2)} 280n {ia(a2,b2)}
+                    282n {ia(a3,b3)} 360n {ia(a3,b3)} 362n {ia(a4,b4)} 440n {ia(a4,b4)}
+                    442n {ia(a5,b5)} 520n {ia(a5,b5)} 522n {ia(a6,b6)} 560n {ia(a6,b6)}
+                    600n {ia(a6+d6,b6)} 602n {ia(a7,b6)} 700n {ia(a7,b6)} 702n {ia(a8,b6)})
.func ia(one, all) {1n*(one*(1 - five) + all*five)}

* outputs: high while the threshold is above the input, hi and lo the levels
vo0    o0    0   pwl(0 {hi0} 80n {hi0} 81n {lo0} 280n {lo0} 281n {hi0} 360n {hi0} 361n {lo0}
+                    440n {lo0} 441n {hi0} 520n {hi0} 521n {lo0} 701n {lo0} 702n {hi0})
vo1    o1    0   pwl(0 {hi1} 80n {hi1} 81n {lo1} 280n {lo1} 281n {hi1} 360n {hi1} 361n {lo1}
+                    440n {lo1} 441n {hi1} 520n {hi1} 521n {lo1})

.tran 1n {tstop} 0 1n

.control
.include ../iin_measure.inc
.endc
