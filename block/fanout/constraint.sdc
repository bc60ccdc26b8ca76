# A netlist without the register stage has no clock or reset port, and the clock is then virtual.
create_clock -name clock -period 10 [get_ports -quiet clock]

set_input_delay 0 -clock clock [get_ports in]
# The parent releases reset_n on the falling clock edge, which leaves recovery and removal half a period each.
set_input_delay 0 -clock clock -clock_fall [get_ports -quiet reset_n]
set_output_delay 0 -clock clock [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [all_outputs]
