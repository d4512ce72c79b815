# Sequencer constraints

current_design phase_seq

# Clock
# The channel runs at 64 MHz (15.625 ns). The flow closes at 12.5 ns to keep
# 20 % in hand.
set period 12.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate on cells and nets, data and clock paths alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# rst_n has no synchronizer. The benches release it on the falling clock edge,
# so it is held to a window from 20 % to 50 % of the period after the rising
# edge, and its recovery and removal checks stay in.
set_input_delay -min [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_input_delay -max [expr {0.5 * $period}] -clock clk [get_ports rst_n]

# Each output drives one kit buffer in front of a switch gate
set_load 0.01 [all_outputs]
