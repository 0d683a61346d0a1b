# ----------------------------------------------------------------------------
# constraint.sdc    olats_decim at 1.024 MHz with a 5% derate
# ----------------------------------------------------------------------------

current_design olats_decim

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs
# bs leaves the decision register of olats_ctrl, which phase 1 clocks at
# least 3 ns (the shortest t_hold) after the clk edge.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {bs holdoff[*]}]
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] [get_ports {bs holdoff[*]}]
set_input_delay -clock clk -min 3.0 [get_ports {bs holdoff[*]}]

# pd_n only clears the reset synchroniser, whose release is retimed to clk.
set_false_path -from [get_ports pd_n]

# Outputs
set_load 0.01 [get_ports {result[*] valid}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {result[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {result[*] valid}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
