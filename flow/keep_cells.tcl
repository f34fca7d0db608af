# Keep library cells as drawn

# Connect the supplies first, with the platform's rules, because global_connect skips an
# instance that is dont_touch, which would leave every library cell unpowered.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# mark every instance of a wamul cell, so that no repair step sizes, swaps or removes it
set wamul_cells [split $::env(WAMUL_CELLS)]
set marked 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $wamul_cells [[$inst getMaster] getName]] >= 0 } {
    $inst setDoNotTouch 1
    incr marked
  }
}
puts "wamul: dont_touch on $marked library instances"
if { $marked == 0 } {
  error "wamul: no instance of $wamul_cells in the design"
}
