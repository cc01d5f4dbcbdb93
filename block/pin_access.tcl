read_lef $::env(PA_TECH_LEF)
read_lef $::env(PA_STDCELL_LEF)
foreach lef $::env(PA_CELL_LEFS) {
  read_lef $lef
}
read_def $::env(PA_DEF)
set_thread_count $::env(PA_THREADS)

# an empty track script leaves the tracks at the tech LEF's pitches
if {$::env(PA_TRACKS) eq ""} {
  make_tracks
} else {
  source $::env(PA_TRACKS)
}
foreach layer {Metal1 Metal2 Metal3} {
  set grids [[[ord::get_db_block] findTrackGrid [[ord::get_db_tech] findLayer $layer]] getGridX]
  puts "pin_access: $layer x tracks from [lindex $grids 0] step [expr {[lindex $grids 1] - [lindex $grids 0]}]"
}

# the platform's routing layers (fastroute.tcl)
set_routing_layers -signal Metal2-Metal5
if {[catch {pin_access} message]} {
  puts "pin_access: stopped by $message"
}
puts "pin_access: end"
