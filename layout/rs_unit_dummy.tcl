# rs_unit_dummy layout generator

source [file join [file dirname [file normalize [info script]]] rs_unit.tcl]

# Draw the dummy unit
# It keeps the unit's footprint, rails and IOUT column, so that the ring
# around the array abuts like a unit and carries VBN, VBC and IOUT through.
# Every gate, M1's source and M3's drain tie to VSS in local interconnect,
# which passes under the met1 rails. The diffusion between the devices has
# no contact and floats, as in the schematic.
proc ::layout::rs_unit_dummy {} {
    set plan [array_plan]
    new_cell rs_unit_dummy [dict get $plan width] [dict get $plan height]
    lassign [unit_frame $plan 1] m1_pad m2_pad m3_pad
    lassign [dict get $plan tap] tap_x1 tap_y1
    set tap_local_y [expr {$tap_y1 + $rule::tap_overlap}]

    # Tie the M1 and M2 gates down to the tap
    foreach pad [list $m1_pad $m2_pad] {
        lassign $pad x1 y1 x2 y2
        rect locali $x1 $tap_local_y $x2 $y2
    }

    # Join M3's gate and drain
    lassign [dict get [dict get $plan placed] top] x1 y1 x2 y2
    set bridge_y1 [expr {$y1 - $rule::local_overlap}]
    set bridge_y2 [expr {$y2 + $rule::local_overlap}]
    set strip_x1 [expr {$tap_x1 - 2 * $rule::cut}]
    set strip_x2 [expr {$strip_x1 + $rule::cut}]
    lassign $m3_pad pad_x1 pad_y1 pad_x2 pad_y2
    rect locali $strip_x1 $bridge_y1 $pad_x2 $bridge_y2
    rect locali $pad_x1 $pad_y1 $pad_x2 $bridge_y2

    # Run the tie down the left edge to the tap
    rect locali $strip_x1 $tap_local_y $strip_x2 $bridge_y2
    rect locali $strip_x1 $tap_local_y [expr {$tap_x1 + $rule::tap_overlap}] \
        [expr {$tap_local_y + $rule::cut}]

    # Label the ground
    rail_port VSS 1 [dict get $plan vss] ground
}
