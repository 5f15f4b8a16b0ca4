* ============================================================================
* top_fixture.inc        Supplies, sequencer inputs and loads of dfo_top
* ============================================================================

.include ../ip/dfo_top.sp

* trst, tstop and the sources emf, rng, pd and t0..t4 come from the deck

* power-up: supplies, source and thresholds rise together in tramp, under
* reset; the operating point is then the unpowered one, which always exists
.param tramp=20n
vdda   vdda  0 pwl(0 0 {tramp} {vdd})
vddl   vddl  0 pwl(0 0 {tramp} {vddl})
vload  vload 0 pwl(0 0 {tramp} {vddl})

* sequencer inputs, 50 MHz clock with 100 ps edges
vclk   clk   0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
vrst   rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vddl})

* source and threshold impedances
rsrc   emf   pad  50
rt0    t0    thr0 1k
rt1    t1    thr1 1k
rt2    t2    thr2 1k
rt3    t3    thr3 1k
rt4    t4    thr4 1k

* the IP
xtop   pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+      clk rst_n rng pd ready vdda vddl 0 dfo_top

* loads: one flip-flop D input and 20 fF of wire on each output
xff0   q0 0 out0 vload vload 0 sg13g2_dfrbpq_1
xff1   q1 0 out1 vload vload 0 sg13g2_dfrbpq_1
xff2   q2 0 out2 vload vload 0 sg13g2_dfrbpq_1
xff3   q3 0 out3 vload vload 0 sg13g2_dfrbpq_1
xff4   q4 0 out4 vload vload 0 sg13g2_dfrbpq_1
cw0    out0 0 20f
cw1    out1 0 20f
cw2    out2 0 20f
cw3    out3 0 20f
cw4    out4 0 20f
