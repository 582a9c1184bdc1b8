current_design band_select

# clocks
create_clock -name clk -period 25.0 [get_ports clk]

# The divided clock is timed at 3.2 GHz over 16 at both corners. The VCO runs fastest, near 2.96 GHz,
# with slow devices and fast passives, which is where the logic is slowest.
create_clock -name div16 -period 5.0 [get_ports div16]

# ports
set data_inputs [get_ports {rst_n start target[*]}]
set_input_delay -clock clk -max 5.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Synchroniser first stages sample an asynchronous clock domain, so no path into them is timed.
# The div16 reset synchroniser takes rst_n at both flops, which is asynchronous to div16.
set_false_path -to [get_cells {enable_meta* toggle_meta*}]
set_false_path -from [get_ports rst_n] -to [get_cells {div16_reset_meta* div16_reset_n*}]

# The count is read two to three reference cycles after the window closes, once the toggle has
# crossed its synchroniser, so a bound of one divided period keeps the bus well ahead of it.
# OpenSTA has no -datapath_only, so the bound ignores clock latency and the hold check is dropped.
set count_from [get_cells {edge_count[*]*}]
set count_to [get_cells {measured[*]*}]
set_max_delay 5.0 -ignore_clock_latency -from $count_from -to $count_to
set_false_path -hold -from $count_from -to $count_to
