current_design talvik_counter

set vco_period 8.0
set sample_period 488.28125

# CLOCKS
create_clock -name clk_vco -period $vco_period [get_ports clk_vco]
create_clock -name clk_sample -period $sample_period [get_ports clk_sample]

# CROSSINGS
# The Gray word crosses into clk_sample through the two-flop sampler. Each bit is held to one
# clk_vco period, so no two bits can be in flight at a clk_sample edge, and the crossing has no
# hold check.
set_max_delay $vco_period -ignore_clock_latency -from [get_clocks clk_vco] -to [get_clocks clk_sample]
set_false_path -hold -from [get_clocks clk_vco] -to [get_clocks clk_sample]

# rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain.
# Its input delay only gives the synchronisers' clears an arrival, so that they are held to one
# clk_vco period with no removal check.
set_input_delay 0.0 -clock clk_vco [get_ports rst_n]
set_max_delay $vco_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay [expr {0.5 * $sample_period}] -max -clock clk_sample [all_outputs]
set_output_delay 0.0 -min -clock clk_sample [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
