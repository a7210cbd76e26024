# Place the axle_lsup_1 instances in one column, one on each R0 double-height
# row (R0: VSS outside, VDD in the middle) and mark them FIRM, so that the
# power grid can connect their VDDL pins before global placement.
set axle_site_name AxleSite2H
set axle_column_site 48            ;# column origin, in sites from the core's left edge
set axle_vddl_stripe_width 2.2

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
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == "axle_lsup_1" } { lappend axle_shifters $inst }
}
set axle_shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $axle_shifters]
if { [llength $axle_shifters] == 0 } { error "no axle_lsup_1 instance" }
if { [llength $axle_shifters] + 1 > [llength $rows] } { error "too few $axle_site_name rows" }
set names {}
set i 1
foreach inst $axle_shifters {
  set row [lindex $rows $i]
  set site_w [[$row getSite] getWidth]
  set x [expr {[lindex [$row getOrigin] 0] + $axle_column_site * $site_w}]
  set y [lindex [$row getOrigin] 1]
  $inst setDoNotTouch 0
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  lappend names [$inst getName]
  incr i
}
set m [[lindex $axle_shifters 0] getMaster]
set axle_shifter_centre_x [expr {($x + [$m getWidth] / 2.0) / $dbu}]
set axle_shifters $names
puts "axle: placed [llength $names] shifters FIRM, column centre x=$axle_shifter_centre_x um"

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
