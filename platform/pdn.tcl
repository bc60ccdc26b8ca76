source $::env(PLATFORM_DIR)/grid.tcl

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Metal5 strap width
# A Metal5 strap collects the rows between two straps of its net across the core, and is fed from both ends.
# It is at least as wide as the Via4 cuts that one Metal4 segment needs. The width is rounded up to twice the
# grid, since pdngen centres the strap on its line.
set core [[ord::get_db_block] getCoreArea]
set core_width [expr {[$core dx] / double([[ord::get_db_block] getDbUnitsPerMicron])}]
set cross_width [expr {max($cross_minimum, ceil(round($core_width / 2 * $cross_current_per_um / $cross_rating / 0.01 * 1e6) / 1e6) * 0.01)}]

# grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}

# Each rail lies inside its cell, so the rail of two flipped rows is twice as wide as one.
add_pdn_stripe -grid {grid} -layer {Metal1} -width [expr {2 * $rail_width}] -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $strap_width -spacing [expr {$strap_pitch / 2 - $strap_width}] \
  -pitch $strap_pitch -offset [expr {$strap_pitch / 4}] -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal5} -width $cross_width -spacing [expr {$cross_pitch / 2 - $cross_width}] \
  -pitch $cross_pitch -offset [expr {$cross_pitch / 4}] -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
