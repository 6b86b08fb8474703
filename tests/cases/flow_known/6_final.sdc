current_design sequencer
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 [get_clocks {clk}]
set_clock_uncertainty -hold 0.0500 [get_clocks {clk}]
set_load -pin_load 0.0200 [get_ports {row_valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
