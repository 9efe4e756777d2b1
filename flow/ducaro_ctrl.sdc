# Ducaro control constraints

# Clocks
# TRIM_WE clocks the write capture, and TRIM gets one 100 ns period to
# settle. The request crosses to CLK_XO through a synchroniser, so the two
# clocks are asynchronous.
create_clock -name clk_xo -period 25.0 [get_ports CLK_XO]
create_clock -name trim_write -period 100.0 [get_ports TRIM_WE]
set_clock_groups -asynchronous -group clk_xo -group trim_write
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Asynchronous inputs, each into a synchroniser or a reset
set_false_path -from [get_ports {EN RST_N AMP_OK}]

# TRIM launched at one TRIM_WE edge, captured at the next
set_input_delay 0.0 -clock trim_write [get_ports {TRIM[*]}]

# Outputs to the microcontroller and the bank
set_output_delay 5.0 -clock clk_xo [get_ports {READY CODE[*]}]

# Drive and loads
set_input_transition 0.1 [all_inputs]
set_load 0.1 [get_ports CLK]
set_load 0.02 [get_ports {READY CODE[*]}]

# Derate every cell and wire by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
