current_design gain_sequencer

# CLOCK
# The shortest calibration strobe period is 40 ns, and the block is timed at half of it. The falling edge
# that takes the comparator decisions then comes 10 ns after the rising edge, 5 ns after the latest decision.
create_clock -name strobe -period 20 [get_ports STROBE]
set_clock_uncertainty 0.1 [get_clocks strobe]

# SCHMITT-TRIGGER INPUTS
# The tester's slow edges (1 us) end at the Schmitt-trigger input cells. Their outputs switch in
# 0.5 ns (10-90%) or less, and that edge is what reaches the logic.
set schmitt_inputs [get_ports {STROBE RESET_N TEST CAL}]
set_input_transition 0.5 $schmitt_inputs

# CONTROL INPUTS
# The tester moves RESET_N, TEST, CAL and GAIN between strobes, so each gets a 2 ns budget against STROBE.
set control_inputs [get_ports {RESET_N TEST CAL GAIN1 GAIN0}]
set_input_delay -clock strobe -max 2.0 $control_inputs
set_input_delay -clock strobe -min 0.5 $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {GAIN1 GAIN0}]

# COMPARATORS
# Each comparator latches on the rising STROBE and decides within 5 ns, then holds until the next
# rising edge. Its output stage is taken as a buf_2.
set comparators [get_ports {COMP_I COMP_Q}]
set_input_delay -clock strobe -max 5.0 $comparators
set_input_delay -clock strobe -min 0.0 $comparators
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $comparators

# OUTPUTS
# CODE1 and CODE0 drive the gain decoders of both VGAs, about 50 fF with wire. Each trim bit drives
# its offset DAC switches, about 20 fF with wire.
set_output_delay -clock strobe -max 2.0 [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]
set_load 0.05 [get_ports {CODE1 CODE0}]
set_load 0.02 [get_ports {TRIM_I[*] TRIM_Q[*]}]
