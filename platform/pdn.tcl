source $::env(PLATFORM_DIR)/grid.tcl

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# grid
# Every width and pitch comes from grid.tcl, so none depends on the core's size. The parent feeds the TopMetal1
# straps, which are the block's supply pins.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

# Each rail lies inside its cell, so the rail of two flipped rows is twice as wide as one.
add_pdn_stripe -grid {grid} -layer {Metal1} -width [expr {2 * $rail_width}] -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $strap_width -spacing [expr {$strap_pitch / 2 - $strap_width}] \
  -pitch $strap_pitch -offset [expr {$strap_pitch / 4}] -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal5} -width $cross_width -spacing [expr {$cross_pitch / 2 - $cross_width}] \
  -pitch $cross_pitch -offset [expr {$cross_pitch / 4}] -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $top_width -spacing [expr {$top_pitch / 2 - $top_width}] \
  -pitch $top_pitch -offset [expr {$top_pitch / 4}] -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
add_pdn_connect -grid {grid} -layers {Metal5 TopMetal1}
