* ============================================================================
* disp_stand.inc         Stand-in with a known dispersion
* ============================================================================

* route tau rising and falling, delay, inverted, live, 0.3 ns glitch at 25 ns
.param tup0=100p tup1=150p tup2=200p tup3=250p tup4=300p
.param tdn0=120p tdn1=140p tdn2=160p tdn3=180p tdn4=200p
.param td0=0.5n  td1=0.6n  td2=0.7n  td3=0.8n  td4=0.9n
.param inv0=0 inv1=0 inv2=0 inv3=0 inv4=0
.param live0=1 live1=1 live2=1 live3=1 live4=1
.param chat0=0 chat1=0 chat2=0 chat3=0 chat4=0

vddl   vddl  0 1.2

* the disp bench's source EMF and threshold
vemf   emf   0 pwl(0 1.7 20n 1.7 20.1n 1.5 40n 1.5 40.1n 1.7 60n 1.7 60.1n 1.595
+                  80n 1.595 80.1n 1.5 100n 1.5 100.1n 1.605)
vthr   thr   0 1.6

.subckt stand_channel emf t i o vddl tup=100p tdn=100p td=0.5n inv=0 live=1 chat=0
* route: 1 pF charged through tau/1 pF, by direction
* After a ramp of T = 0.1 ns, in_k crosses u of the step at
* tau ln(tau (exp(T/tau) - 1) / (T (1 - u))) from the ramp's start.
bin    0  i   i = (v(emf) - v(i))*1p/((v(emf) > v(i)) ? {tup} : {tdn})
cin    i  0   1p
* comparator, high while in_k is below thr_k, then an ideal delay
bcmp   a  0   v = {live}*v(vddl)*({inv} + (1 - 2*{inv})*(0.5 + 0.5*tanh((v(t) - v(i))/0.5m)))
+               - {chat}*v(vddl)*(time > 25n)*(time < 25.3n)
tdel   a  0   o  0   z0=50 td={td}
rdel   o  0   50
.ends stand_channel

vt0    t0    0 1.6
vt1    t1    0 1.6
vt2    t2    0 1.6
vt3    t3    0 1.6
vt4    t4    0 1.6
x0     emf t0 in0 o0 vddl stand_channel tup={tup0} tdn={tdn0} td={td0} inv={inv0} live={live0} chat={chat0}
x1     emf t1 in1 o1 vddl stand_channel tup={tup1} tdn={tdn1} td={td1} inv={inv1} live={live1} chat={chat1}
x2     emf t2 in2 o2 vddl stand_channel tup={tup2} tdn={tdn2} td={td2} inv={inv2} live={live2} chat={chat2}
x3     emf t3 in3 o3 vddl stand_channel tup={tup3} tdn={tdn3} td={td3} inv={inv3} live={live3} chat={chat3}
x4     emf t4 in4 o4 vddl stand_channel tup={tup4} tdn={tdn4} td={td4} inv={inv4} live={live4} chat={chat4}

.tran 2p 125n 0 2p

.control
run
set inner = in
.include ../disp_measure.inc
.endc
