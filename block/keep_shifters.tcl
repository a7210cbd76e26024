# Keep every Axle instance (masters in AXLE_SHIFTERS, set by
# axle.signoff.block from the cell list: level shifters and level-shifting
# flops) and the VDDL-domain nets on its data inputs (AXLE_VDDL_INPUTS,
# master/pin from each cell's description) as written: resizer passes must
# neither remove a shifter (its function is a buffer) nor buffer a VDDL net
# with a VDD cell.  A flop's clock and reset nets stay free for CTS and repair.
foreach var { AXLE_SHIFTERS AXLE_VDDL_INPUTS } {
  if { ![info exists ::env($var)] || [llength $::env($var)] == 0 } {
    error "$var is not set: run the block with axle.signoff.block"
  }
}
set axle_kept 0
set axle_kept_nets 0
foreach inst [get_cells -hier *] {
  set master [get_property $inst ref_name]
  if { [lsearch -exact $::env(AXLE_SHIFTERS) $master] < 0 } { continue }
  set_dont_touch $inst
  incr axle_kept
  foreach mp $::env(AXLE_VDDL_INPUTS) {
    lassign [split $mp /] m pin
    if { $m != $master } { continue }
    set p [get_pins -quiet "[get_full_name $inst]/$pin"]
    if { [llength $p] != 1 } { error "[get_full_name $inst] ($master): no pin $pin" }
    set_dont_touch [get_nets -of_objects $p]
    incr axle_kept_nets
  }
}
if { $axle_kept == 0 } { error "no instance of $::env(AXLE_SHIFTERS)" }
if { $axle_kept_nets != $axle_kept } {
  error "$axle_kept Axle instances, $axle_kept_nets VDDL input nets kept: want one each"
}
puts "axle: dont_touch on $axle_kept Axle instances ($::env(AXLE_SHIFTERS)) and their VDDL input nets"
