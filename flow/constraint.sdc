# acrx_bist timing at 625 MHz

current_design acrx_bist

# Tester clock
create_clock -name clk -period 1.6 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.03 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester inputs
set_input_delay -clock clk -max 0.6 [get_ports {rst_n test_en}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n test_en}]

# Split the round trip. tx_data leaves within 1.1 ns of the edge and the injection driver and receiver add
# 0.25 to 0.4 ns, so rx_data arrives 0.5 to 1.5 ns after the launching edge and is sampled on the next one.
set_output_delay -clock clk -max 0.5 [get_ports tx_data]
set_output_delay -clock clk -min 0.0 [get_ports tx_data]
set_input_delay -clock clk -max 1.5 [get_ports rx_data]
set_input_delay -clock clk -min 0.5 [get_ports rx_data]

# Status outputs are read by the tester after the run, so they get a small budget
set_output_delay -clock clk -max 0.2 [get_ports {locked err_flag err_count[*] checked[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {locked err_flag err_count[*] checked[*]}]

# Drives and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
