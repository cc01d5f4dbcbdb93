set root $::env(PSMON_ROOT)
set kit $::env(FLOW_HOME)/platforms/ihp-sg13g2
set folder $::env(HOLD_DIR)
set stage $::env(HOLD_STAGE)
# one corner a session, because a session of several corners gave generated clocks the latency of
# another corner
set corners [list $::env(HOLD_CORNER)]
set slacks $::env(HOLD_SLACKS)

define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $kit/lib/sg13g2_stdcell_$corner.lib
  read_liberty -corner $corner $root/lib/psmon_$corner.lib
}

if {$stage == "pre_repair"} {
  # the placed design with the constraints and parasitics that hold repair saw
  read_db $folder/pre_repair.odb
  read_sdc $folder/pre_repair.sdc
  source $kit/setRC.tcl
  estimate_parasitics -placement
} elseif {$stage == "routed"} {
  # the flow's one extraction stands for every corner
  read_verilog $folder/readout.v
  link_design readout
  read_spef $folder/readout.spef
  with_output_to_variable annotation { report_parasitic_annotation }
  if {![regexp {Found 0 unannotated drivers\.\s+Found 0 partially unannotated drivers\.} $annotation]} {
    error "the SPEF misses drivers: $annotation"
  }
  read_sdc $root/block/hold/readout.sdc
  set_propagated_clock [all_clocks]
} else {
  error "unknown stage $stage"
}

set out [open $slacks w]
foreach corner $corners {
  foreach {check delay} {hold min setup max} {
    set path_ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 100000 \
      -endpoint_path_count 1]
    foreach path_end $path_ends {
      puts $out "$corner $check [get_full_name [get_property $path_end endpoint]] [get_property $path_end slack]"
    }
  }
}
close $out
