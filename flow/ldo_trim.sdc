# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# BENCH-DRIVEN PORTS
# The bench launches and captures on the same clock, with a fifth of the period outside.
# The inputs can change right at the edge (-min 0), so their hold is timed too.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
