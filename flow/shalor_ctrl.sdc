# Shalor control logic constraints

current_design shalor_ctrl

# Clocks
create_clock -name pclk -period 8.0 [get_ports pclk]
create_clock -name ref_clk -period 6.5 [get_ports ref_clk]
create_clock -name div_clk -period 6.5 [get_ports div_clk]

# The three domains meet only through two-flop synchronisers, Gray counts and toggle
# handshakes, so no path between them is timed
set_clock_groups -asynchronous -group {pclk} -group {ref_clk} -group {div_clk}

# Derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB ports, a fifth of pclk outside
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr bias_en postdiv_sel[*] sel_req}]
set_input_delay -clock pclk 1.6 $apb_inputs
set_output_delay -clock pclk 1.6 $apb_outputs

# Reference ports, a fifth of ref_clk outside
set reference_inputs [get_ports {up_wide dn_wide}]
set reference_outputs [get_ports {band[*] precharge pump_en out_en}]
set_input_delay -clock ref_clk 1.3 $reference_inputs
set_output_delay -clock ref_clk 1.3 $reference_outputs
