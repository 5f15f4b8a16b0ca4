* ============================================================================
* dfo_top.sp             The IP, analog part and sequencer
* ============================================================================

.include dfo_analog.sp
.include dfo_disc.sp
.include dfo_ctrl.sp

.subckt dfo_top pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+ clk rst_n rng pd ready vdda vddl vss

xctrl clk rst_n rng pd bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4
+ iso0 iso1 iso2 iso3 iso4 oe0 oe1 oe2 oe3 oe4 ready vddl vss dfo_ctrl

xana  pad thr0 thr1 thr2 thr3 thr4 out0 out1 out2 out3 out4
+ bias_en en0 en1 en2 en3 en4 ser0 ser1 ser2 ser3 ser4 iso0 iso1 iso2 iso3 iso4
+ oe0 oe1 oe2 oe3 oe4 vdda vddl vss dfo_analog

.ends dfo_top
