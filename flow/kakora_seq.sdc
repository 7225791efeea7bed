current_design kakora_seq

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
# clk, rst_n and wake reach the sequencer through sg13g2_buf_2 cells on vddd. The bench requests wake 0.2 ns after
# a clock edge, and the 2 ns late arrival leaves a fifth of the period to the logic that drives them on a chip.
set inputs [get_ports {rst_n wake}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n wake}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# OUTPUTS
# Each output drives an sg13g2_buf_2 (2.6 fF) and its wire, so 10 fF. The outputs feed level shifters with no
# register behind them, and 2 ns bounds their skew to the lane.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
