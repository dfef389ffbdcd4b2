create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The comparator output is settled two cycles before it is sampled, so the 20 ns
# budget is pessimistic for edge. pd is asynchronous and goes only to its
# synchroniser, and code is static, so the same budget serves both.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets from the tree's mean clock arrival once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
