# sicring_ctrl constraints

# Clocks
set ref_period 16.0
set div_period 12.0
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Register port and analog controls, on clk_ref
set_input_delay -clock clk_ref -max 4.0 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -min 0.5 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay -clock clk_ref -max 4.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# The reset is asserted asynchronously and released through a synchroniser in each domain,
# so its input keeps only a bound on its spread.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay 6.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The divided count crosses to clk_ref as a Gray code, and the watchdog's count and flags cross
# both ways through two-flop synchronisers. A bound well under one divided period keeps the
# Gray bits' skew below one count instead of cutting the paths.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# The watchdog's flag reaches HOLD, LOCKED and LOL straight from clk_div, and the analog blocks
# and the host take those as asynchronous levels, so their bound allows for the output delay.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_ports {hold locked lol}]
