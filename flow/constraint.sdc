current_design mica_lock_logic

# CLOCKS
# clk_logic is the reference divided by 4 in div4_tspc (62.5 MHz). clk_count is the oscillator
# divided by 64, timed at the divider chain's highest input of 4.7 GHz (73.4 MHz).
create_clock -name clk_logic -period 16.0 [get_ports clk_logic]
create_clock -name clk_count -period 13.6 [get_ports clk_count]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every output drives a few minimum kit gates in an analog block, with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# REGISTER PORT AND OUTPUTS
# The register port's host and the analog blocks each get a quarter of the period.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_logic -max 4.0 $register_inputs
set_input_delay -clock clk_logic -min 0.5 $register_inputs
set_output_delay -clock clk_logic -max 4.0 [all_outputs]
set_output_delay -clock clk_logic -min 0.0 [all_outputs]

# ASYNCHRONOUS PATHS
# rst_n is asserted asynchronously and released through a two-stage synchroniser in each domain,
# and lk comes from the lock detector's own flip-flop into a two-stage synchroniser. Both keep a
# bound on their wire to the first stage and have no hold check.
set asynchronous_inputs [get_ports {rst_n lk}]
set_max_delay 4.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The window enable crosses into clk_count through a two-stage synchroniser, and the Gray count
# crosses back into clk_logic. The bound keeps the skew between Gray bits far below a
# clk_count period.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks clk_count]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_count] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks clk_count]
set_false_path -hold -from [get_clocks clk_count] -to [get_clocks clk_logic]
