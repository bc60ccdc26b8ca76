create_clock -name clock -period 10

set_input_delay 0 -clock clock [all_inputs]
set_output_delay 0 -clock clock [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [all_outputs]
