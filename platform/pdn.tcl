source $::env(PLATFORM_DIR)/grid.tcl

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# strap width
# A strap may feed the rail segments on both its sides in every row, all from one end.
# The width is rounded up to twice the grid, since pdngen centres the strap on its line.
set rows [llength [[ord::get_db_block] getRows]]
set strap_width [expr {ceil(round($rows * $strap_current_per_row / $strap_rating / 0.01 * 1e6) / 1e6) * 0.01}]
set strap_spacing [expr {$strap_pitch / 2 - $strap_width}]

# grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}

# Each rail lies inside its cell, so the rail of two flipped rows is twice as wide as one.
add_pdn_stripe -grid {grid} -layer {Metal1} -width [expr {2 * $rail_width}] -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width $strap_width -spacing $strap_spacing \
  -pitch $strap_pitch -offset [expr {$strap_pitch / 4}] -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
