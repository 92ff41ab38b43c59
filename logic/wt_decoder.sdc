current_design wt_decoder

# the trim register's clock, which never reaches this block
set clk_period 20
create_clock -name trim_clk -period $clk_period

# register clock-to-output and the route across the chip take up to 40 % of the period
set_input_delay -max [expr {0.4 * $clk_period}] -clock trim_clk [all_inputs]
# the register's fastest output is taken as 1 ns after its clock
set_input_delay -min 1.0 -clock trim_clk [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# 40 % of the period is kept for the analog switches behind the outputs
set_output_delay -max [expr {0.4 * $clk_period}] -clock trim_clk [all_outputs]
set_output_delay -min 0.0 -clock trim_clk [all_outputs]

# two switch gates and 10 fF of Metal2 on every output
set_load 0.015 [all_outputs]
