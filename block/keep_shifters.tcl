# Keep every Axle shifter instance (masters in AXLE_SHIFTERS, set by
# axle.signoff.block from the cell list) and the VDDL-domain nets on its
# input as written: resizer passes must neither remove a shifter (its function
# is a buffer) nor buffer a VDDL net with a VDD cell.
if { ![info exists ::env(AXLE_SHIFTERS)] || [llength $::env(AXLE_SHIFTERS)] == 0 } {
  error "AXLE_SHIFTERS is not set: run the block with axle.signoff.block"
}
set axle_kept 0
foreach inst [get_cells -hier *] {
  if { [lsearch -exact $::env(AXLE_SHIFTERS) [get_property $inst ref_name]] >= 0 } {
    set_dont_touch $inst
    set_dont_touch [get_nets -of_objects [get_pins -of_objects $inst -filter "direction == input"]]
    incr axle_kept
  }
}
if { $axle_kept == 0 } { error "no instance of $::env(AXLE_SHIFTERS)" }
puts "axle: dont_touch on $axle_kept shifters ($::env(AXLE_SHIFTERS))"
