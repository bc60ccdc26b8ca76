set platform $::env(PLATFORM_DIR)
read_lef $platform/sg13g2_tech.lef
read_lef $platform/lef/hvsite.lef
foreach path [lsort [glob $platform/lef/*.lef]] {
  if {[file tail $path] ne "hvsite.lef"} {
    read_lef $path
  }
}
read_verilog $::env(NETLIST)
link_design empty
initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site hvsite
source $platform/make_tracks.tcl
source $platform/tapcell.tcl
source $platform/pdn.tcl
pdngen
write_def $::env(OUTPUT)
write_db [file rootname $::env(OUTPUT)].odb
puts "grid step end"
