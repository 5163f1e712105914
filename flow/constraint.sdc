# CLOCK
# clk is phil_n, which rises at 48.5 ns as the strobe ends.
create_clock -name clk -period 50 [get_ports clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Counted from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The decisions settle about 1 ns after phil rises, at most 29.5 ns after a rise of clk,
# and hold until the next phi1 starts, 1.5 ns after it.
set decisions [get_ports {t[*]}]
set_input_delay {*}$outside -max 29.5 $decisions
set_input_delay {*}$outside -min 1.5 $decisions

# The back end captures code with half a period of its own.
set_output_delay {*}$outside -max 25.0 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]

# RESET
# rst_n is released from outside the stage's clocks and only the conversion in flight at
# release can be lost, so its path is bounded in delay and removal is not checked.
set_input_delay 0.0 [get_ports rst_n]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
