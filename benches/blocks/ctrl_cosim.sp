ctrl_cosim: sequencer in d_cosim from reset through wake, both range changes and power-down
* ============================================================================
* ctrl_cosim.sp          dfo_ctrl in ngspice, edges counted in clock cycles
* ============================================================================

* needs build/dfo_ctrl.vvp (make cosim)
.include ../../ip/dfo_ctrl.sp

.options method=gear reltol=1e-4

* supplies and inputs, 100 ps edges
vddl   vddl  0 {vddl}
vclk   clk   0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
vrst   rst_n 0 pwl(0 0 35n 0 35.1n {vddl})
vrng   rng   0 pwl(0 0 745n 0 745.1n {vddl} 1045n {vddl} 1045.1n 0)
vpd    pd    0 pwl(0 0 1345n 0 1345.1n {vddl})

xctrl  clk rst_n rng pd bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4
+      iso0 iso1 iso2 iso3 iso4 oe0 oe1 oe2 oe3 oe4 ready vddl 0 dfo_ctrl

* loads: a dfo_ls input (its gates, estimated at 25 fF) or an output gate
cb     bias_en 0 25f
ce0    en0   0 25f
ce1    en1   0 25f
ce2    en2   0 25f
ce3    en3   0 25f
ce4    en4   0 25f
cs0    ser0  0 25f
cs1    ser1  0 25f
cs2    ser2  0 25f
cs3    ser3  0 25f
cs4    ser4  0 25f
ci0    iso0  0 25f
ci1    iso1  0 25f
ci2    iso2  0 25f
ci3    iso3  0 25f
ci4    iso4  0 25f
co0    oe0   0 5f
co1    oe1   0 5f
co2    oe2   0 5f
co3    oe3   0 5f
co4    oe4   0 5f
cr     ready 0 5f

* overlap of each route's ser and iso, for break-before-make
bov0   ov0 0 v=min(v(ser0), v(iso0))
bov1   ov1 0 v=min(v(ser1), v(iso1))
bov2   ov2 0 v=min(v(ser2), v(iso2))
bov3   ov3 0 v=min(v(ser3), v(iso3))
bov4   ov4 0 v=min(v(ser4), v(iso4))
bov    ov  0 v=max(max(max(v(ov0), v(ov1)), max(v(ov2), v(ov3))), v(ov4))

.tran 1n 1500n
.save clk bias_en en0 en4 ser0 ser4 iso0 iso4 oe0 oe4 ready ov

* reset: every output low, then routes parked on the first clock after release
.meas tran reset_max_v max v(iso0) from=1n to=85n
.meas tran t_park   when v(iso0)='vddl/2' rise=1

* wake to one-to-one
.meas tran t_bias   when v(bias_en)='vddl/2' rise=1
.meas tran t_iso0   when v(iso0)='vddl/2' fall=1
.meas tran t_ser0   when v(ser0)='vddl/2' rise=1
.meas tran t_en0    when v(en0)='vddl/2' rise=1
.meas tran t_oe0    when v(oe0)='vddl/2' rise=1
.meas tran t_ready1 when v(ready)='vddl/2' rise=1

* one-to-one to five-way
.meas tran t_blank5 when v(ready)='vddl/2' fall=1
.meas tran t_iso4   when v(iso4)='vddl/2' fall=1
.meas tran t_ser4   when v(ser4)='vddl/2' rise=1
.meas tran t_en4    when v(en4)='vddl/2' rise=1
.meas tran t_oe4    when v(oe4)='vddl/2' rise=1

* five-way to one-to-one
.meas tran t_blank1 when v(ready)='vddl/2' fall=2
.meas tran t_en4off when v(en4)='vddl/2' fall=1
.meas tran t_ser4off when v(ser4)='vddl/2' fall=1
.meas tran t_iso4on when v(iso4)='vddl/2' rise=2
.meas tran t_ready3 when v(ready)='vddl/2' rise=3

* power-down
.meas tran t_blankd when v(ready)='vddl/2' fall=3
.meas tran t_en0off when v(en0)='vddl/2' fall=1
.meas tran t_ser0off when v(ser0)='vddl/2' fall=1
.meas tran t_iso0on when v(iso0)='vddl/2' rise=2
.meas tran t_biasoff when v(bias_en)='vddl/2' fall=1

* figures, in clock cycles, rising edges at 10 ns + n x 20 ns
.meas tran park_edge        param='(t_park - 30n) / 20n'
.meas tran wake_bias_edge   param='(t_bias - 30n) / 20n'
.meas tran wake_iso_cycles  param='(t_iso0 - t_bias) / 20n'
.meas tran wake_ser_cycles  param='(t_ser0 - t_iso0) / 20n'
.meas tran wake_en_cycles   param='(t_en0 - t_ser0) / 20n'
.meas tran wake_oe_cycles   param='(t_oe0 - t_en0) / 20n'
.meas tran wake_ready_gap   param='(t_ready1 - t_oe0) / 20n'
.meas tran five_iso_cycles  param='(t_iso4 - t_blank5) / 20n'
.meas tran five_ser_cycles  param='(t_ser4 - t_iso4) / 20n'
.meas tran five_en_cycles   param='(t_en4 - t_ser4) / 20n'
.meas tran five_oe_cycles   param='(t_oe4 - t_en4) / 20n'
.meas tran one_en_cycles    param='(t_en4off - t_blank1) / 20n'
.meas tran one_ser_cycles   param='(t_ser4off - t_en4off) / 20n'
.meas tran one_iso_cycles   param='(t_iso4on - t_ser4off) / 20n'
.meas tran one_ready_cycles param='(t_ready3 - t_iso4on) / 20n'
.meas tran down_en_cycles   param='(t_en0off - t_blankd) / 20n'
.meas tran down_ser_cycles  param='(t_ser0off - t_en0off) / 20n'
.meas tran down_iso_cycles  param='(t_iso0on - t_ser0off) / 20n'
.meas tran down_bias_cycles param='(t_biasoff - t_iso0on) / 20n'
.meas tran bbm_overlap_v max v(ov)

* a buffered output's edge into its load, 10 to 90 %
.meas tran ser4_rise trig v(ser4) val='0.1*vddl' rise=1 targ v(ser4) val='0.9*vddl' rise=1
.meas tran ser4_rise_ps param='ser4_rise / 1p'

.end
