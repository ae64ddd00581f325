current_design stage_code

# CLOCK
# The platform reads clk_period from this line for the target of ABC.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# Logic outside the block takes 30 percent of the period on either side.
set port_delay [expr {0.3 * $clk_period}]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
