# Put back the double-height rows that place_shifters.tcl took away for pdngen.
set block [ord::get_db_block]
set site ""
foreach lib [[ord::get_db] getLibs] {
  set s [$lib findSite AxleSite2H]
  if { $s != "NULL" && $s != "" } { set site $s }
}
if { $site == "" } { error "no site AxleSite2H in the loaded LEFs" }
foreach r $::axle_saved_rows {
  lassign $r name x y orient count spacing
  odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL $count $spacing
}
puts "axle: restored [llength $::axle_saved_rows] AxleSite2H rows"
