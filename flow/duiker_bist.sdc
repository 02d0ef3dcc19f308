# duiker_bist constraints

source /opt/signoff/sdc.tcl

# 1 GHz self-test clock from the tester
# Its jitter of 30 ps shortens a cycle. It moves both ends of a hold check
# alike, so hold carries no uncertainty.
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.03 [get_clocks clk]
set_clock_uncertainty -hold 0.0 [get_clocks clk]

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the specification's 5% derate on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# tdata must settle within 0.7 ns of the edge that sends it. The tester
# reads the result long after done rises, so it gets the same budget.
set_output_delay {*}$outside -max 0.3 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rxd has no fixed phase to clk, because it returns from tdata through the
# injector and the channel, so it is bounded like pd and tm. The bound keeps
# the wire from the port to both first samplers short, so that they sample
# half a cycle apart.
set_max_delay 0.5 -ignore_clock_latency -from [get_ports rxd]
set_false_path -hold -from [get_ports rxd]

# pd and tm only assert the reset at once and release it through the
# synchroniser, so bound them without a hold check.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {pd tm}]
set_false_path -hold -from [get_ports {pd tm}]
