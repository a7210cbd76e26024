# Place the Axle shifter instances (masters in AXLE_SHIFTERS, set by
# axle.signoff.block) in one column, left edges aligned, one on each R0
# double-height row (R0: VSS outside, VDD in the middle) above the first, and
# mark them FIRM, so that the power grid can connect their VDDL pins before
# global placement.  The VDDL stripe is centred on the x range that every
# shifter's Metal2 VDDL track covers (cells of different widths).
set axle_site_name AxleSite2H
set axle_column_site 48            ;# column origin, in sites from the core's left edge
set axle_vddl_stripe_width 2.2
set axle_vddl_layer Metal2

if { ![info exists ::env(AXLE_SHIFTERS)] || [llength $::env(AXLE_SHIFTERS)] == 0 } {
  error "AXLE_SHIFTERS is not set: run the block with axle.signoff.block"
}
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == $axle_site_name && [$row getOrient] == "R0" } {
    lappend rows $row
  }
}
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} $rows]
set axle_shifters {}
set axle_counts {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [lsearch -exact $::env(AXLE_SHIFTERS) $master] >= 0 } {
    lappend axle_shifters $inst
    dict incr axle_counts $master
  }
}
foreach master $::env(AXLE_SHIFTERS) {
  if { ![dict exists $axle_counts $master] } { error "no $master instance" }
}
set axle_shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $axle_shifters]
if { [llength $axle_shifters] + 1 > [llength $rows] } {
  error "[llength $axle_shifters] shifters, [llength $rows] R0 $axle_site_name rows: the die is too small"
}

# x range (dbu) of an instance's VDDL track, placed R0: the one VDDL shape on
# the track layer (the template's Metal2 track across the cell)
proc axle_vddl_span { inst } {
  set spans {}
  foreach mterm [[$inst getMaster] getMTerms] {
    if { [$mterm getName] != "VDDL" } { continue }
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [[$box getTechLayer] getName] != $::axle_vddl_layer } { continue }
        set x [lindex [$inst getLocation] 0]
        lappend spans [list [expr {$x + [$box xMin]}] [expr {$x + [$box xMax]}]]
      }
    }
  }
  if { [llength $spans] != 1 } {
    error "[$inst getName]: [llength $spans] VDDL shapes on $::axle_vddl_layer, want one track"
  }
  return [lindex $spans 0]
}

source [file join [file dirname [file normalize [info script]]] vddl_span.tcl]
set names {}
set spans {}
set i 1
foreach inst $axle_shifters {
  set row [lindex $rows $i]
  set site_w [[$row getSite] getWidth]
  set x [expr {[lindex [$row getOrigin] 0] + $axle_column_site * $site_w}]
  set y [lindex [$row getOrigin] 1]
  if { $x + [[$inst getMaster] getWidth] > [lindex [$row getOrigin] 0] + [$row getSiteCount] * $site_w } {
    error "[$inst getName] does not fit in its row"
  }
  $inst setDoNotTouch 0
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  lappend spans [axle_vddl_span $inst]
  lappend names [$inst getName]
  incr i
}
# the stripe must lie over every shifter's track: over their common x range
set axle_vddl_centre_x [expr {[axle_stripe_centre $spans [expr {$axle_vddl_stripe_width * $dbu}]] / double($dbu)}]
set axle_shifters $names
puts "axle: placed [llength $names] shifters FIRM ($axle_counts), VDDL tracks share x [axle_common_span $spans] dbu, stripe centre x=$axle_vddl_centre_x um"

# pdngen derives the Metal1 followpin nets from every row's orientation, and
# reads an MX double-height row as VDD at its bottom edge: that puts a VDD
# rail on top of the kit rows' VSS rail.  The double-height rows leave for the
# pdngen run (the shifters are already placed) and return in restore_rows.tcl.
set axle_saved_rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == $axle_site_name } {
    lappend axle_saved_rows [list [$row getName] [lindex [$row getOrigin] 0] \
      [lindex [$row getOrigin] 1] [$row getOrient] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
