* ============================================================================
* dfo_ctrl.sp            Sequencer RTL in d_cosim, kit output buffers
* ============================================================================

.subckt dfo_ctrl clk rst_n rng pd bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4
+ iso0 iso1 iso2 iso3 iso4 oe0 oe1 oe2 oe3 oe4 ready vddl vss

* inputs, switching at half of vddl
ain   [clk rst_n rng pd] [dclk drst drng dpd] dfo_ctrl_in
.model dfo_ctrl_in adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=10p fall_delay=10p

* RTL, first node of each vector its most significant bit
* The image is rtl/dfo_ctrl.sv built by `make cosim`, and $ROOT is the project's root.
acore [dclk drst drng dpd]
+     [dbias den0 den1 den2 den3 den4 dser0 dser1 dser2 dser3 dser4
+      diso0 diso1 diso2 diso3 diso4 doe0 doe1 doe2 doe3 doe4 drdy]
+     dfo_ctrl_rtl
.model dfo_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/dfo_ctrl.vvp"] delay=200p

* events to levels; 50 ps edges stand for the flip-flops' own
aout  [dbias den0 den1 den2 den3 den4 dser0 dser1 dser2 dser3 dser4
+      diso0 diso1 diso2 diso3 diso4 doe0 doe1 doe2 doe3 doe4 drdy]
+     [qbias qen0 qen1 qen2 qen3 qen4 qser0 qser1 qser2 qser3 qser4
+      qiso0 qiso1 qiso2 qiso3 qiso4 qoe0 qoe1 qoe2 qoe3 qoe4 qrdy]
+     dfo_ctrl_out
* The co-simulator has no value before its first event, so the operating
* point reads its outputs as unknown; they are taken low, as reset holds them.
.model dfo_ctrl_out dac_bridge out_low=0 out_high={vddl} out_undef=0
+ t_rise=50p t_fall=50p

* output drivers
xbb   bias_en qbias vddl vss sg13g2_buf_1  $ kit cell, as placed
xbe0  en0     qen0  vddl vss sg13g2_buf_1
xbe1  en1     qen1  vddl vss sg13g2_buf_1
xbe2  en2     qen2  vddl vss sg13g2_buf_1
xbe3  en3     qen3  vddl vss sg13g2_buf_1
xbe4  en4     qen4  vddl vss sg13g2_buf_1
xbs0  ser0    qser0 vddl vss sg13g2_buf_1
xbs1  ser1    qser1 vddl vss sg13g2_buf_1
xbs2  ser2    qser2 vddl vss sg13g2_buf_1
xbs3  ser3    qser3 vddl vss sg13g2_buf_1
xbs4  ser4    qser4 vddl vss sg13g2_buf_1
xbi0  iso0    qiso0 vddl vss sg13g2_buf_1
xbi1  iso1    qiso1 vddl vss sg13g2_buf_1
xbi2  iso2    qiso2 vddl vss sg13g2_buf_1
xbi3  iso3    qiso3 vddl vss sg13g2_buf_1
xbi4  iso4    qiso4 vddl vss sg13g2_buf_1
xbo0  oe0     qoe0  vddl vss sg13g2_buf_1
xbo1  oe1     qoe1  vddl vss sg13g2_buf_1
xbo2  oe2     qoe2  vddl vss sg13g2_buf_1
xbo3  oe3     qoe3  vddl vss sg13g2_buf_1
xbo4  oe4     qoe4  vddl vss sg13g2_buf_1
xbr   ready   qrdy  vddl vss sg13g2_buf_1

.ends dfo_ctrl
