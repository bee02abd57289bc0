# seq at 20 MHz

create_clock -name clk -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# PD is asynchronous and passes a synchroniser, so its paths keep only an upper bound.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# The outputs drive the clock generator, which uses them in the following phase.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
