# Trim search on the host's 50 MHz clock. Port delays count from the registers'
# mean clock arrival once the tree is built (the flow reads this file again then).
source /opt/signoff/sdc.tcl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The host's 20 % of the period on each side
set outside [at_mean_arrival clk]
set io_budget [expr {0.2 * $clk_period}]

# start, self_trim and host_trim come from the host's clk domain. rst_n asserts
# asynchronously, and the host releases it from its clk domain, so its release is
# timed as recovery and removal.
set synchronous_inputs [get_ports {start self_trim host_trim* rst_n}]
set_input_delay {*}$outside -max $io_budget $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs

# higher is the comparator's asynchronous output into a two-flop synchroniser.
# It gets a bound on its wire and no hold check.
set_max_delay $io_budget -ignore_clock_latency -from [get_ports higher]
set_false_path -hold -from [get_ports higher]

# trim drives the bias DAC, auto_zero and far_top the comparator, and done goes to
# the host, all sampled on clk. host_trim reaches trim through the owner's multiplexer
# within the same period.
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
