# The x range that every shifter's VDDL track covers, and the VDDL stripe's
# centre in it.  Plain Tcl (no database) so that tests/test_block.py can run it.

# spans: {{x0 x1} ...}, one per shifter; returns {lo hi}, their common range
proc axle_common_span { spans } {
  if { [llength $spans] == 0 } { error "no VDDL track" }
  lassign [lindex $spans 0] lo hi
  foreach span $spans {
    lassign $span x0 x1
    if { $x0 > $lo } { set lo $x0 }
    if { $x1 < $hi } { set hi $x1 }
  }
  return [list $lo $hi]
}

# centre of a stripe of this width over every track; an error if the tracks
# do not share that much
proc axle_stripe_centre { spans width } {
  lassign [axle_common_span $spans] lo hi
  if { $hi - $lo < $width } {
    error "the shifters' VDDL tracks share [expr {$hi - $lo}] in x, the stripe is $width wide"
  }
  return [expr {($lo + $hi) / 2.0}]
}
