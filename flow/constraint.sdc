# avemdac_ctrl at the 10 MHz converter clock
current_design avemdac_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5% derate on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the loader and the chip's reset synchroniser run from the same clock
set_input_delay -max 30.0 -clock clk [get_ports {rst_n trim_we trim_wdata[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n trim_we trim_wdata[*]}]
# DH and DL settle 47.5 ns into the conversion and hold until the next P1
set_input_delay -max 50.0 -clock clk [get_ports {DH DL}]
set_input_delay -min 0.0 -clock clk [get_ports {DH DL}]
# The power-down request comes from another clock domain into the two-flop
# synchroniser, so its path into the first flop is not timed.
set_false_path -from [get_ports pd_request]
# TRIM lines and PD to the stage's level shifters, code and valid to the back end
set_output_delay -max 30.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
