# Keep every axle_lsup_1 instance and the VDDL-domain nets on its input as
# written: resizer passes must neither remove the shifter (its function is a
# buffer) nor buffer a VDDL net with a VDD cell.
foreach inst [get_cells -hier *] {
  if { [get_property $inst ref_name] == "axle_lsup_1" } {
    set_dont_touch $inst
    set_dont_touch [get_nets -of_objects [get_pins [get_full_name $inst]/A]]
  }
}
