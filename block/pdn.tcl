# Power grid of the axle_chain block: the platform's VDD/VSS grid (Metal1
# followpins, TopMetal1/TopMetal2 stripes and ring) plus VDDL on its own
# TopMetal1 stripe, reached from each shifter's Metal2 VDDL track by a macro
# grid over the (already placed, FIRM) shifter instances.
source [file join [file dirname [file normalize [info script]]] place_shifters.tcl]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDDL} -pin_pattern {^VDDL$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
# VDDL: one TopMetal1 stripe over the x range every shifter's VDDL track covers.
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
# (pdngen's -offset places the stripe's centre line: the platform's 13.6 um
# VDD stripe sits centred 13.6 um from the core's left edge)
set vddl_offset [expr {$::axle_vddl_centre_x - [$core xMin] / double($dbu)}]
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $::axle_vddl_stripe_width \
  -pitch [expr {2 * ([$core dx] / double($dbu))}] -offset $vddl_offset -nets {VDDL}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# Shifter VDDL tracks (Metal2, across the cell) to the VDDL stripe.
define_pdn_grid -macro -name {shifters} -instances $::axle_shifters -voltage_domains {CORE} \
  -halo {0 0 0 0} -grid_over_boundary
add_pdn_connect -grid {shifters} -layers {Metal2 TopMetal1}

# ORFS's pdn step runs pdngen after sourcing this file (a second pdngen run here
# crashes OpenROAD).
