current_design sequencer

# CLK_G, the 40 MHz reference behind the input clock gate, with registers on both edges
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# clk comes from the input clock gate, trip from the latch's output inverter (close to inv_1), and en is
# assumed to come through a kit buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__dlclkp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports trip]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports en]

# outputs
# The only clocked receivers are the two clock gates. Their GATE setup is about 0.3 ns at slow, and the input
# gate sees CLK_REF, which leads clk by that gate's own delay of under 0.5 ns, so 1 ns is budgeted. Their hold
# is negative, hence a minimum of 0. PWR is the heaviest net, with about 45 um of switch gates (70 fF) and
# 20 fF of estimated wiring, and every output is given 0.1 pF.
set_load 0.1 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# trip
# The strobe gate passes the rising edge of clk itself, and the latch resolves within about 1 ns after it, so
# the delay counts from the edge at the port without the tree. It is sampled on the next falling edge.
set_input_delay -clock clk -max 2.0 [get_ports trip]
set_input_delay -clock clk -min 0.2 [get_ports trip]

# en
# en is asynchronous. Its delay only bounds its feed-through to the outputs within one period.
set_input_delay -clock clk 0.0 [get_ports en]

# The release of en never meets a clock edge, because the input clock gate is closed while EN is low and opens
# only in a low phase of CLK_REF. Recovery and removal from en are therefore false.
set_false_path -from [get_ports en] -to [all_registers -async_pins]
