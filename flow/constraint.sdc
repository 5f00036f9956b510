current_design gleq_pd_pair

set clk_period 500.0

# in[4] is clk
create_clock -name clk -period $clk_period [get_ports {in[4]}]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparators (in[3:0]), en (in[6]) and acq (in[7]) are asynchronous to clk and each enters a two-flop
# synchroniser. rst_n (in[5]) asserts asynchronously and its release is synchronised by the reset
# synchroniser. No timing applies to them.
set_false_path -from [get_ports {in[0] in[1] in[2] in[3] in[5] in[6] in[7]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# The level shifters take the outputs. The co-simulation holds each output 100 ns after its clock edge, so
# each must be settled within that time.
set_output_delay -clock clk -max [expr $clk_period - 100.0] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
