current_design iritia_seq

# CLOCK
# clk runs at 1 MHz in use and is constrained at 10 MHz for margin.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# pd enters the two-stage synchroniser and rst_n only resets, so both are
# asynchronous to clk. Their paths keep a bound of one tenth of the period and
# have no hold check.
set asynchronous_inputs [get_ports {pd rst_n}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The outputs drive the channel's switches, which are not clocked.
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
