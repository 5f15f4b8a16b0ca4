* ============================================================================
* analog_fixture.inc     dfo_analog with a steady control word
* ============================================================================

.include ../ip/dfo_analog.sp
.include ../ip/dfo_disc.sp

.subckt dfo_bench_analog pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+ vdda vddl vss params: five=1 vin=1.8 from=-1 tsw=0
* five=1 five-way, five=0 one-to-one with routes 1-4 parked
* vin is the input's DC level, where fan and the clamp emitters start
* from=1 or 0 starts in that range and changes to five in 1 ns at tsw
.param start={from < 0 ? five : from}

* control word at the buffers' inputs, as left once ready
vw1    w1    vss {vddl}
vw0    w0    vss 0
vwf    wf    vss pwl(0 {start*vddl} {tsw+1p} {start*vddl} {tsw+1n} {five*vddl})
vwo    wo    vss pwl(0 {(1-start)*vddl} {tsw+1p} {(1-start)*vddl} {tsw+1n} {(1-five)*vddl})

* kit buffers, as the sequencer drives them
xbb    bias_en w1 vddl vss sg13g2_buf_1
xbe0   en0   w1 vddl vss sg13g2_buf_1
xbe1   en1   wf vddl vss sg13g2_buf_1
xbe2   en2   wf vddl vss sg13g2_buf_1
xbe3   en3   wf vddl vss sg13g2_buf_1
xbe4   en4   wf vddl vss sg13g2_buf_1
xbs0   ser0  w1 vddl vss sg13g2_buf_1
xbs1   ser1  wf vddl vss sg13g2_buf_1
xbs2   ser2  wf vddl vss sg13g2_buf_1
xbs3   ser3  wf vddl vss sg13g2_buf_1
xbs4   ser4  wf vddl vss sg13g2_buf_1
xbi0   iso0  w0 vddl vss sg13g2_buf_1
xbi1   iso1  wo vddl vss sg13g2_buf_1
xbi2   iso2  wo vddl vss sg13g2_buf_1
xbi3   iso3  wo vddl vss sg13g2_buf_1
xbi4   iso4  wo vddl vss sg13g2_buf_1
xbo0   oe0   w1 vddl vss sg13g2_buf_1
xbo1   oe1   wf vddl vss sg13g2_buf_1
xbo2   oe2   wf vddl vss sg13g2_buf_1
xbo3   oe3   wf vddl vss sg13g2_buf_1
xbo4   oe4   wf vddl vss sg13g2_buf_1

xana   pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+      bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4 iso0 iso1 iso2 iso3 iso4
+      oe0 oe1 oe2 oe3 oe4 vdda vddl vss dfo_analog

* starting levels of the pad for the operating point
* From the default start the Newton iteration diverges at ss_hot and gmin
* stepping fails at tt, so the pad's bias nodes start at their divider levels.
* With fan started at 1.8 V over an input at 1.6 V, gmin stepping failed at
* ss_hot and for some mismatch samples.  The clamp collectors (nc) start
* free: with a start there, bw's one-to-one run at ff_cold found no
* operating point.
.nodeset v(xana.fan)={vin} v(xana.xpad.vb)=1.5
+ v(xana.xpad.vcg)={1.5+0.503*(vdd-1.5)} v(xana.xpad.vcp)={1.5+0.252*(vdd-1.5)}
+ v(xana.xpad.stack)={1.5+0.252*(vdd-1.5)}
.nodeset v(xana.xpad.e0)={vin} v(xana.xpad.e1)={vin} v(xana.xpad.e2)={vin} v(xana.xpad.e3)={vin}
+ v(xana.xpad.e4)={vin} v(xana.xpad.e5)={vin} v(xana.xpad.e6)={vin} v(xana.xpad.e7)={vin}
+ v(xana.xpad.e8)={vin} v(xana.xpad.e9)={vin} v(xana.xpad.e10)={vin} v(xana.xpad.e11)={vin}

* loads: one flip-flop D input and 20 fF of wire on each output
xff0   q0 vss out0 vddl vddl vss sg13g2_dfrbpq_1
xff1   q1 vss out1 vddl vddl vss sg13g2_dfrbpq_1
xff2   q2 vss out2 vddl vddl vss sg13g2_dfrbpq_1
xff3   q3 vss out3 vddl vddl vss sg13g2_dfrbpq_1
xff4   q4 vss out4 vddl vddl vss sg13g2_dfrbpq_1
cw0    out0 vss 20f
cw1    out1 vss 20f
cw2    out2 vss 20f
cw3    out3 vss 20f
cw4    out4 vss 20f

.ends dfo_bench_analog
