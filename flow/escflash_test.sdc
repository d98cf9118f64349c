current_design escflash_test

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# CONVERTER
# D3..D0 change t_co after CLK's rise. The window below brackets t_co at every corner, and its -min of zero
# makes the flow pad the code inputs against the tree's own latency.
set_input_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code[*]}]

# TEST and SEG are taken by latches that close at the buffered clock's fall, so they are timed against
# CLK's fall: set up 0.3 ns before it and held 0.5 ns after it.
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports {test seg[*]}]
set_output_delay -clock clk -clock_fall -min -0.5 [get_ports {test seg[*]}]

# TESTER
# reset_n is timed as a synchronous input too, although its release passes through a two-register synchroniser.
set tester_inputs [get_ports {reset_n start length[*] address[*]}]
set_input_delay -clock clk -max 1.0 $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

set tester_outputs [get_ports {read_data[*] busy done window missing_any}]
set_output_delay -clock clk -max 1.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
