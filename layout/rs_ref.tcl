# rs_ref layout generator

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::layout::ref {
    variable chain_length 4
    variable chain_space 0.5
    variable top_margin 0.3
}

# Draw the reference composite
# It takes two unit slots, with the unit's rails and IOUT columns and no
# met2, so the SEL band runs over it. The four chains share their gate poly, which a spine
# beside the last chain ties to VBN.
proc ::layout::rs_ref {} {
    set plan [array_plan]
    set width [expr {2 * [dict get $plan width]}]
    set height [dict get $plan height]
    new_cell rs_ref $width $height

    # Draw the tap under VSS
    lassign [dict get $plan tap] tap_x1 tap_y1 tap_x2 tap_y2
    set tap [tap psd $tap_x1 $tap_y1 [expr {$width - $plan::side_margin}] $tap_y2]
    set tap_local_y [lindex $tap 1]

    # Draw the chains
    set chain_width [param ref_m1_w]
    set gate [list nfetlvt $chain_width [param ref_m1_l]]
    set lengths [list $ref::chain_length $ref::chain_length $ref::chain_length \
        [expr {int([param ref_last_chain])}]]
    set bottom [expr {$tap_y2 + $rule::tap_to_diffusion}]
    set pitch [expr {$chain_width + $ref::chain_space}]
    set chains {}
    set index 0
    foreach length $lengths {
        set x [expr {$plan::side_margin + $chain_width / 2 + $index * $pitch}]
        set placed [stack $x $bottom [lrepeat $length $gate]]
        incr index
        if {[dict get $placed top_y] > $height - $ref::top_margin} {
            error "rs_ref chains do not fit in the unit height"
        }
        lappend chains $placed

        # Tie the chain's foot to the tap
        lassign [dict get $placed bottom] x1 y1 x2 y2
        rect locali $x1 $tap_local_y $x2 $y2
    }
    set first [lindex $chains 0]
    set last [lindex $chains end]

    # Join the gates across the chains
    # Only the last chain may be longer; its extra gate meets the spine alone.
    set shared [expr {[llength [dict get $first rectangles]] - 1}]
    foreach left [dict get $first rectangles] right [lrange [dict get $last rectangles] 0 $shared] {
        rect poly [lindex $left 0] [lindex $left 1] [lindex $right 2] [lindex $right 3]
    }

    # Tie the gates to VBN through a poly spine
    set levels [dict get $last rectangles]
    set spine_x [expr {[lindex $levels 0 2] + $rule::poly_contact_gap}]
    set spine_x1 [expr {$spine_x - $rule::poly_pad_x}]
    set spine_x2 [expr {$spine_x + $rule::cut + $rule::poly_pad_x}]
    rect poly $spine_x1 [lindex $levels 0 1] $spine_x2 [lindex $levels end 3]
    lassign [dict get $plan vbn] vbn_y1 vbn_y2
    set vbn_centre [expr {($vbn_y1 + $vbn_y2) / 2}]
    poly_contact $spine_x [expr {$vbn_centre - $rule::cut / 2}] 1

    # Place the cascode under VBC in the second slot
    # Wider chains push it right, as far as the cell allows.
    set cascode_width [param ref_cascode_w]
    set cascode_length [param ref_cascode_l]
    lassign [dict get $plan vbc] vbc_y1 vbc_y2
    set x [snap [expr {max([dict get $plan width] + $plan::side_margin, \
        $spine_x2 + $rule::poly_space + $rule::poly_overhang) + $cascode_width / 2}]]
    set y [expr {($vbc_y1 + $vbc_y2 - $cascode_length) / 2 - $rule::diffusion_end - $rule::cut - $rule::contact_to_gate}]
    set cascode [stack $x $y [list [list nfetlvt $cascode_width $cascode_length]]]
    set pad [gate_contact [lindex [dict get $cascode rectangles] 0] right $rule::poly_contact_gap 1]
    if {[lindex $pad 2] > $width - $plan::side_margin} {
        error "rs_ref cascode does not fit in two unit widths"
    }

    # Drop the cascode's drain to VBN
    lassign [dict get $cascode bottom] x1 y1 x2 y2
    set mcon_y [expr {$vbn_centre - $rule::cut / 2}]
    rect locali $x1 $mcon_y $x2 $y2
    rect mcon $x1 $mcon_y $x2 [expr {$mcon_y + $rule::cut}]

    # Join the cascode's source to the chain tops
    # The bar runs at the top of the last chain, the tallest, and each
    # shorter chain rises to it over the free space above its top device.
    lassign [dict get $cascode top] x1 y1 x2 y2
    lassign [dict get $last top] - top_y1 - top_y2
    set bar_y1 [expr {$top_y1 - $rule::local_overlap}]
    set bar_y2 [expr {$top_y2 + $rule::local_overlap}]
    set strip_x2 [expr {$x1 + 2 * $rule::cut}]
    rect locali $x1 $y1 $strip_x2 $bar_y2
    rect locali [lindex [dict get $first top] 0] $bar_y1 $strip_x2 $bar_y2
    foreach placed [lrange $chains 0 end-1] {
        lassign [dict get $placed top] chain_x1 chain_y1 chain_x2 chain_y2
        rect locali $chain_x1 [expr {$chain_y1 - $rule::local_overlap}] $chain_x2 $bar_y2
    }

    # Carry the IOUT columns of both slots
    # The composite sinks nothing into IOUT, but the array's columns run
    # through its slots unbroken.
    lassign [dict get $plan column] column_x1 column_x2
    foreach slot {0 1} {
        set offset [expr {$slot * [dict get $plan width]}]
        column [expr {$column_x1 + $offset}] [expr {$column_x2 + $offset}]
    }

    # Draw and label the rails
    foreach name {vss vbn vbc} {
        rail {*}[dict get $plan $name]
    }
    rail_port VBN 1 [dict get $plan vbn]
    rail_port VBC 2 [dict get $plan vbc]
    rail_port VSS 3 [dict get $plan vss] ground
}
