current_design golds_ctrl

# CLOCK
# clk is EVAL through golds_dnls, so it rises at the start of every decision
# and stays high for the widened 4 ns evaluate pulse.
create_clock -name clk -period 25 -waveform {0 5} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# fire and low leave the comparators' SR latches once the StrongARMs have resolved after the
# same EVAL rise that makes clk, and take shifters beside clk's. The decisions bench of
# signoff/blocks.toml simulates that path and finds their earliest change 0.994 ns after clk
# at the ports, at tt; the 0.9 ns here is that figure rounded down, and that bench's row
# holds it. The 10 ns is the decision budget of the converter. golds_start releases rst_n on
# the fall of EVAL, later than any decision, so it shares their window.
set decision_inputs [get_ports {fire low rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_input_delay -clock clk -max 10.0 $decision_inputs
set_input_delay -clock clk -min 0.9 $decision_inputs

# OUTPUTS
# The shifted code must be steady 10 ns ahead of the next edge, so that the
# drivers see it before the phase that follows. Each output carries one
# golds_upls input and its wire.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
