current_design wake_sequencer

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# WAKE and RST_N come from the chip's logic on the same clock, whose own paths take up to 10 ns. The
# outputs drive the level shifters and the chip's logic, which needs 10 ns of the period for itself.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
