# Self-test counter constraints

current_design vt_selftest

# Oscillator clock, 32.768 kHz
set period_ns [expr {1.0e9 / 32768.0}]
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# Time the expected count and the outputs against the clock
set io_delay_ns [expr {0.2 * $period_ns}]
set_input_delay $io_delay_ns -clock clk [get_ports expected*]
set_output_delay $io_delay_ns -clock clk [all_outputs]

# Bound the asynchronous inputs
# window and rst_n switch at any time and reach only their synchronisers, so they keep a
# delay bound without a hold check. A delay of 1% of the period moves a window's count by
# far less than the one count that pass allows.
set_max_delay [expr {0.01 * $period_ns}] -ignore_clock_latency -from [get_ports {window rst_n}]
set_false_path -hold -from [get_ports {window rst_n}]
