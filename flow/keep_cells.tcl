# Keep array cells as drawn

# Connect the supplies first, with the platform's rules, because global_connect skips an
# instance that is dont_touch, which would leave every kept cell unpowered.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# mark every instance of a listed cell, so that no repair step sizes, swaps or removes it
set wamul_cells [split $::env(WAMUL_CELLS)]
set marked 0
set others {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $wamul_cells [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
    incr marked
  } else {
    lappend others "[$inst getName] ([[$inst getMaster] getName])"
  }
}
puts "wamul: dont_touch on $marked array instances"
if { $marked == 0 } {
  error "wamul: no instance of $wamul_cells in the design"
}

# A study block is nothing but its array, so an instance left unmarked there is an error.
if { [info exists ::env(WAMUL_KEEP_ALL)] && $::env(WAMUL_KEEP_ALL) == 1 && [llength $others] > 0 } {
  error "wamul: [llength $others] instances are of no listed cell, first [lindex $others 0]"
}
