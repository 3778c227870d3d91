# Plavix band search constraints

set clk_period 31.25
set div_period 3.2
set io_delay [expr {0.2 * $clk_period}]

# Declare the reference clock and the divided VCO clock
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div -period $div_period [get_ports div]

# The two clocks are asynchronous. Every crossing goes through a two-flop
# synchroniser or reads the count only while it is frozen.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div]

# Set port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the reference-clock ports
set data_inputs [get_ports {rst_n start target[*]}]
set_input_delay -max $io_delay -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate by five percent for on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
