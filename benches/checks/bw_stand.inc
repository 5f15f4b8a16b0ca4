* ============================================================================
* bw_stand.inc           Stand-in with known bandwidths
* ============================================================================

* route k: one pole at 1/(2 pi r_k 1 pF), 3 dB down at that times
* sqrt(10^0.3 - 1), gain g_k (0 for an open route)
.param r0=200 r1=300 r2=250 r3=350 r4=280 r9=80
.param g0=1 g1=1 g2=1 g3=1 g4=1 g9=1

vs     e     0   dc 1.8 ac 1

.subckt stand_route e a r=100 g=1
ebuf   b  0  e  0  {g}
rpole  b  a  {r}
cpole  a  0  1p
.ends stand_route

x0     e  a0  stand_route r={r0} g={g0}
x1     e  a1  stand_route r={r1} g={g1}
x2     e  a2  stand_route r={r2} g={g2}
x3     e  a3  stand_route r={r3} g={g3}
x4     e  a4  stand_route r={r4} g={g4}
x9     e  b0  stand_route r={r9} g={g9}

.ac dec 40 1meg 20g

.control
run
set five = a
set one = b0
.include ../bw_measure.inc
.endc
