# ==============================================================================
# antenna_reroute.tcl   Pin access again after antenna repair
# ==============================================================================

# The first detailed route reuses the access points of the global route step.
# A diode placed by the antenna repair after it has none, and a second pass
# with -no_pin_access stops on the diode's guide (DRT-0218), so every later
# pass computes pin access itself.
rename detailed_route stock_detailed_route
proc detailed_route { args } {
  if { [info exists ::first_route_done] } {
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
  }
  set ::first_route_done 1
  stock_detailed_route {*}$args
}
