# check_power_grid stops with PSM-0069 on an open supply and returns 1 on a connected one, so
# any other result stops the flow as well
foreach net {VDD VSS} {
  if { [check_power_grid -net $net] != 1 } {
    error "power grid check of $net did not pass"
  }
}
