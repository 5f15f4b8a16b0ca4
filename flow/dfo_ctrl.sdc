# ============================================================================
# dfo_ctrl.sdc           Constraints of the sequencer, 50 MHz
# ============================================================================

current_design dfo_ctrl

# ---------------------------------------------------------------- clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------- derate
# 5 % on every cell and net delay, clock tree included
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- ports
# rng and pd pass two-flop synchronisers, but they are timed as if synchronous
set inputs  [get_ports {rst_n rng pd}]
set outputs [all_outputs]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk $outputs

# Kit buffer outside each port; each output drives one sg13g2_buf_1 (pF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010                         $outputs
