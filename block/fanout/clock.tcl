# The clock tree is the netlist's own. With every instance dont_touch, clock_tree_synthesis builds a tree under
# each net of it and stops with ODB-0370 when it disconnects a buffer, so it is told to skip every net.
set_cts_config -skip_nets [get_nets *]
set_propagated_clock [all_clocks]
