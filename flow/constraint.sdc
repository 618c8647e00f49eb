current_design scan_ctrl

# CLOCK
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# The tester drives every input but clk from its own clk edge, and the
# outputs only drive the kit buffers ahead of the switch gates, so a fifth of
# the period on each side is ample.
set port_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
