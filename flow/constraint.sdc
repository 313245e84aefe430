current_design sar_trim

# CLOCK
set clock_period 100.0
create_clock -name trim_clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks trim_clk]
set_clock_uncertainty -hold 0.05 [get_clocks trim_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n trim_start cmp}]
set outputs [get_ports {trim_code[*] trim_done cmp_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs
set_output_delay -max 20.0 -clock trim_clk $outputs
set_output_delay -min 0.0 -clock trim_clk $outputs

# ASYNCHRONOUS INPUTS
# cmp and trim_start only feed synchronisers, and rst_n releases registers that
# stay idle after reset. These inputs arrive at any time, so they get a 10 ns
# bound from the pin in place of a clocked budget, and no hold check.
set_input_delay 0.0 -clock trim_clk $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs
