# Decoder timing

# Clock of the transient bench
create_clock -name clk -period 3.4 [get_ports clk]

# Source edges
# The bench drives every input through 200 ohm with 30 ps edges
set_input_transition 0.03 [all_inputs]

# Phase, load and reset
# The controller changes them 0.1 ns after each rising edge. rst_n gets the same delays, because it
# is released by that controller too, so recovery and removal are timed rather than cut.
set inputs [get_ports {phase[*] load rst_n}]
set_input_delay -clock clk -min 0.1 $inputs
set_input_delay -clock clk -max 0.2 $inputs

# Enables
# The vm gate drivers need about 2 ns after an enable changes, so the enables must be at the pins
# 1.4 ns after the edge. The drivers hold nothing, hence no hold budget.
set outputs [get_ports {i_straight_n[*] i_cross_n[*] q_straight_n[*] q_cross_n[*]}]
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.02 $outputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
