# Sequencer constraints

current_design tildo_seq

# 16 MHz clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Macro pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN is asynchronous to CLK, so no path from it is timed. Its fall clears every flop at once,
# its rise reaches the state flops only through the two-flop synchroniser, and a late edge
# at the clock gate's latch gives at most one short pulse, which only the synchroniser sees.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# The outputs drive analog blocks that have no clock. Hold them to one cycle anyway,
# so that a slow or misrouted output still shows as a miss.
set_output_delay 0 -clock clk [all_outputs]
