# Supply pins are joined first, because global_connect skips an instance marked dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach instance [get_cells *] {
  set_dont_touch $instance
}
