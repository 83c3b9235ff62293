current_design gain_sequencer

# CLOCK
# The production tester strobes at a few MHz at most; 10 ns leaves a wide margin.
create_clock -name strobe -period 10 [get_ports STROBE]
set_clock_uncertainty 0.1 [get_clocks strobe]

# INPUTS
# The tester moves RESET_N, TEST and GAIN between strobes, so each gets a 2 ns budget against STROBE.
set control_inputs [get_ports {RESET_N TEST GAIN1 GAIN0}]
set_input_delay -clock strobe -max 2.0 $control_inputs
set_input_delay -clock strobe -min 0.5 $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# CODE1 and CODE0 drive the gain decoders of both VGAs and their wires, about 50 fF.
set_output_delay -clock strobe -max 2.0 [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
