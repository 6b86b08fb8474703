# Sequencer timing constraints

current_design sequencer

# Clock
set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port budgets
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay -max [expr {0.20 * $clock_period}] -clock clk $inputs
set_input_delay -min [expr {0.05 * $clock_period}] -clock clk $inputs
set_output_delay -max [expr {0.20 * $clock_period}] -clock clk $outputs
set_output_delay -min [expr {0.05 * $clock_period}] -clock clk $outputs

# Drive and load
# Load each output with a level shifter's input, about 15 fF of thick-oxide gate and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# Derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
