current_design sequencer

# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
# It sits in the constraints so that the flow's own repair works against it too.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The commands come from registers on the same clock, and their decode may take 40% of the
# period. No hold credit is taken for the upstream clock-to-output delay.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_input_delay -max 20.0 -clock clk [all_inputs -no_clocks]
set_input_delay -min 0.0 -clock clk [all_inputs -no_clocks]

# rst_n is asserted asynchronously, and its release is synchronised inside the sequencer.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The switch drives each feed one level shifter (under 10 fF of gate) along the column, and the
# status outputs feed on-chip logic, so every output is given 50 fF. The level shifter's budget is
# 20 ns, and that much of the period is kept for it.
set_load 0.05 [all_outputs]
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
