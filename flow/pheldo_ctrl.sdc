current_design pheldo_ctrl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# each input is driven as by a kit buffer, and every output gets the load of code5, which drives 32 DAC switch gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.1 [all_outputs]

source $::env(PHELDO_SIGNOFF_SDC)
set outside [at_mean_arrival clk]

# en, pd, vin_ok and dvdd_lost pass synchronisers and rst_n comes from the power-on reset, but all
# five are held to the budget of a synchronous input, so that the reset's recovery and removal are timed too
set_input_delay {*}$outside -max 100 [get_ports {rst_n en pd skip vin_ok dvdd_lost}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n en pd skip vin_ok dvdd_lost}]

# the comparator gets 150 ns for its decision from the strobe, which rises at the falling edge
set_input_delay {*}$outside -clock_fall -max 150 [get_ports cmp]
set_input_delay {*}$outside -min 0 -add_delay [get_ports cmp]

set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
