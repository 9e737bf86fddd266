# trim_dec: pin-to-pin paths on a virtual clock

# The decoder has no clock, and its outputs are static levels for the bias DAC legs and the range
# switches. Range may switch while the filter runs, so we time every path against one ADC sample at
# 100 MS/s (10 ns), and a range switch then reaches every output within one sample.
create_clock -name sample -period 10

# We leave a fifth of the period to the logic that drives the trim and range pins, which may also
# change them right at the edge. The outputs feed analog blocks that have no setup time.
set_input_delay -max 2 -clock sample [all_inputs]
set_input_delay -min 0 -clock sample [all_inputs]
set_output_delay 0 -clock sample [all_outputs]

# outside driver, range switches and DAC legs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.4 [get_ports {rng rng_b}]
set_load 0.06 [get_ports {therm[*]}]
