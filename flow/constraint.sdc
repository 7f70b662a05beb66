current_design idac8_dec

# CLOCK
# Closed at 20 ns against 100 ns in use: every path from or to a pin has half a period, so the half-period
# budget of 10 ns still holds for a CLK duty cycle anywhere from 10 % to 90 %.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# INPUTS
# D changes at the falling edge of CLK; 1 ns covers the source's edge and the logic bridge's delay.
set data_inputs [get_ports {d[*]}]
set_input_delay -max 1.0 -clock clk -clock_fall $data_inputs
set_input_delay -min 0.0 -clock clk -clock_fall $data_inputs
set_input_transition 0.5 [all_inputs]

# RST_N asserts asynchronously and is released through the two-stage synchroniser.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The drivers' master latches close at the falling edge of CLK. 1 ns covers the logic bridge and the kit
# buffer ahead of each latch; the latch's own clock buffer delay is not credited.
set_output_delay -max 1.0 -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
