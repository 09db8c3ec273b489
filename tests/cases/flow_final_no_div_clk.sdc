###############################################################################
# Created by write_sdc
###############################################################################
current_design shalor_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name pclk -period 8.0000 [get_ports {pclk}]
create_clock -name ref_clk -period 6.5000 [get_ports {ref_clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {div_clk}]\
 -group [get_clocks {pclk}]\
 -group [get_clocks {ref_clk}]
set_propagated_clock [get_clocks {div_clk}]
set_input_delay 1.3000 -clock [get_clocks {ref_clk}] -add_delay [get_ports {dn_wide}]
set_output_delay 1.6000 -clock [get_clocks {pclk}] -add_delay [get_ports {pready}]
set_load -pin_load 0.0100 [get_ports {pready}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
