# Sequencer timing: 10 MHz host clock, slow and fast corners

current_design sequencer

# clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host interface
set host_inputs [get_ports {rst_n start addr[*] rewrite}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $host_inputs
set_input_delay -clock clk -min 1.0 $host_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# The stop latch is not clocked, and stopped only enters the two-stage
# synchroniser. It is held to a plain bound instead of a clocked budget.
set_max_delay 10.0 -from [get_ports stopped]
set_false_path -hold -from [get_ports stopped]

# erase acts without the clock, and a start waits until its release has passed
# a two-stage synchroniser, so its paths are not timed.
set_false_path -from [get_ports erase]
