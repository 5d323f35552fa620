current_design fbctl

# SAMPLING CLOCK
set period 62500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {inject recovering}]

# INPUTS
set inputs [get_ports {rst_n test_mode sat[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# OUTPUTS
# clkgen latches inject while ph1, the high phase of clk, is high, so inject has half a
# period to settle.
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports inject]
set_output_delay -clock clk -min 0.0 [get_ports inject]

# The host reads recovering as a level, and it is given the same half period.
set_output_delay -clock clk -max [expr {0.5 * $period}] [get_ports recovering]
set_output_delay -clock clk -min 0.0 [get_ports recovering]
