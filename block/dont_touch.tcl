# kept instances are skipped by the later global connections, so join their supplies first
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach cell $::env(PSMON_CELLS) {
  set instances [get_cells -filter "ref_name == $cell"]
  if { [llength $instances] == 0 } {
    error "no $cell instance to keep"
  }
  set_dont_touch $instances
}

# the port buffers drawn in the netlist beside the kept cells
set_dont_touch [get_cells port_*]

# the leaf gates are the stated detector load, so the resizer must not size them up
set_dont_touch [get_cells leaf_*]

# a psc output restores slowly by design, and repair_design would buffer it
foreach cell {psc_x1 psc4_x1 psc12_array} {
  foreach instance [get_cells -filter "ref_name == $cell"] {
    set_dont_touch [get_nets -of_objects [get_pins -of_objects $instance -filter "direction == output"]]
  }
}

# every signal net of a capture latch; repair_design tried to split the reset net in front
# of the kept latch and stopped with RSZ-3006
foreach instance [get_cells -filter "ref_name == srcap_x1"] {
  foreach pin [get_pins -of_objects $instance] {
    set net [get_nets -quiet -of_objects $pin]
    if { $net != "" } {
      set_dont_touch $net
    }
  }
}
