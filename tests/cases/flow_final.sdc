###############################################################################
# Created by write_sdc
###############################################################################
current_design dfo_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rng}]
set_input_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_en}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en[2]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en[3]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en[4]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso[2]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso[3]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso[4]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oe[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oe[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oe[2]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oe[3]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {oe[4]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ready}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ser[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ser[1]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ser[2]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ser[3]}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ser[4]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {bias_en}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {en[4]}]
set_load -pin_load 0.0100 [get_ports {en[3]}]
set_load -pin_load 0.0100 [get_ports {en[2]}]
set_load -pin_load 0.0100 [get_ports {en[1]}]
set_load -pin_load 0.0100 [get_ports {en[0]}]
set_load -pin_load 0.0100 [get_ports {iso[4]}]
set_load -pin_load 0.0100 [get_ports {iso[3]}]
set_load -pin_load 0.0100 [get_ports {iso[2]}]
set_load -pin_load 0.0100 [get_ports {iso[1]}]
set_load -pin_load 0.0100 [get_ports {iso[0]}]
set_load -pin_load 0.0100 [get_ports {oe[4]}]
set_load -pin_load 0.0100 [get_ports {oe[3]}]
set_load -pin_load 0.0100 [get_ports {oe[2]}]
set_load -pin_load 0.0100 [get_ports {oe[1]}]
set_load -pin_load 0.0100 [get_ports {oe[0]}]
set_load -pin_load 0.0100 [get_ports {ser[4]}]
set_load -pin_load 0.0100 [get_ports {ser[3]}]
set_load -pin_load 0.0100 [get_ports {ser[2]}]
set_load -pin_load 0.0100 [get_ports {ser[1]}]
set_load -pin_load 0.0100 [get_ports {ser[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rng}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
