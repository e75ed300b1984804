# rs_idac8 layout generator

set ::layout::here [file dirname [file normalize [info script]]]
foreach generator {rs_unit_dummy rs_ref rs_vbc} {
    source [file join $::layout::here $generator.tcl]
}

namespace eval ::layout::block {
    variable edge 0.3
    variable ring_gap 0.6
    variable ring_strap 1.5
    variable strap_width 0.4
    variable strap_pitch 1.0
    variable strap_via_gap 0.1
    variable branch_gap 1.0
    variable trunk_gap 0.7
    variable trunk_width 0.4
    variable trunk_pitch 0.7
    variable track_width 0.14
    variable bar_y 4.0
    variable bar_height 1.2
    variable iout_width 1.6
    variable pin_length 0.5
    variable vdd_offset 1.0
    variable vdd_width 2.0
    variable cuts 2
    variable vss_stack_start 2.0
    variable vss_stack_pitch 10.0
    variable vss_stack_gap 0.3
    variable row_diode_y 1.0
    variable foot_diode_y 1.0
    variable diode_stagger 0.4
}

# Place one instance with its lower left corner at x, y
proc ::layout::instance {cell name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell
    identify $name
}

# Give a port of a drawn cell, moved to where the cell sits
proc ::layout::port_at {cell name x y} {
    variable ports
    lassign [dict get $ports $cell $name] layer x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Step from a met1 wire up to a met3 strap
# The via2 sits under the strap, whose left edge is x, and the via1 just
# right of it, both centred on y, each with two cuts: the via2's stand one
# above the other under the narrow strap, the via1's side by side along the
# rail. Returns the via1 pad's left edge, where the met1 wire should start.
proc ::layout::strap_tap {x y} {
    set cuts $block::cuts
    set via2_height [via_length $rule::via2 $rule::via2_pitch $cuts]
    set via1_width [via_length $rule::via1 $rule::via1_pitch $cuts]
    set via2_x [expr {$x + ($block::strap_width - $rule::via2) / 2}]
    set via1_x [expr {$x + $block::strap_width + $block::strap_via_gap + $rule::via1_overlap}]
    via2 $via2_x [expr {$y - $via2_height / 2}] 1 $cuts
    via1 $via1_x [expr {$y - $rule::via1 / 2}] $cuts 1
    rect metal2 [expr {$via2_x - $rule::via2_overlap}] [expr {$y - $rule::via1 / 2}] \
        [expr {$via1_x + $via1_width}] [expr {$y + $rule::via1 / 2}]
    return [expr {$via1_x - $rule::via1_overlap}]
}

# Draw an antenna diode with its contact up to met1
# The n+ diffusion in the substrate is the kit's diode_pw2nd_05v5, drawn
# width across and length up from its lower left corner. The contact sits
# centred at the top end. Returns the contact's centre.
proc ::layout::antenna_diode {x1 y1 width length} {
    set half [expr {$rule::cut / 2}]
    rect ndiode $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $length}]
    set x [expr {$x1 + $width / 2}]
    set y [expr {$y1 + $length - $width / 2}]

    # Stack the contact, the local interconnect and the mcon
    set local [expr {$half + $rule::local_overlap}]
    rect locali [expr {$x - $local}] [expr {$y - $local}] [expr {$x + $local}] [expr {$y + $local}]
    rect ndic [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]

    # Pad the mcon in met1 for the via1 above
    set pad [expr {$rule::via1 / 2 + $rule::via1_overlap}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    via1 [expr {$x - $rule::via1 / 2}] [expr {$y - $rule::via1 / 2}]
    return [list $x $y]
}

# Tie every SEL line down with antenna diodes
# Track k of each core row is a piece of its own until met3 joins it to
# trunk line k, so each row's track gets a diode, and the line gets one more
# at its foot near the pin. Diodes of neighbouring lines are staggered in y,
# because the 0.7 um line pitch leaves less than the diffusion spacing
# beside a 0.45 um diode.
proc ::layout::select_diodes {trunk_x array_y pitch_y core_rows band_y1 track_pitch} {
    set row_width [param antenna_row_w]
    set row_length [param antenna_row_l]
    set foot_width [param antenna_foot_w]
    set foot_length [param antenna_foot_l]
    set count [llength [::rsdac::netlist::select_pins]]
    for {set bit 0} {$bit < $count} {incr bit} {
        set centre_x [expr {$trunk_x + $bit * $block::trunk_pitch + $block::trunk_width / 2}]
        set odd [expr {$bit % 2}]

        # Drop a diode from the row's track below its band
        for {set row 1} {$row <= $core_rows} {incr row} {
            set y [expr {$array_y + $row * $pitch_y + $block::row_diode_y \
                + $odd * ($row_length + $block::diode_stagger)}]
            lassign [antenna_diode [expr {$centre_x - $row_width / 2}] $y $row_width $row_length] x y
            set track [expr {$array_y + $row * $pitch_y + $band_y1 + ($bit + 0.5) * $track_pitch}]
            set pad [expr {$rule::via1 / 2 + $rule::via1_overlap}]
            rect metal2 [expr {$x - $pad}] [expr {$y - $rule::via1 / 2}] [expr {$x + $pad}] $track
        }

        # Put a longer diode at the line's foot, up to the line through via2
        set y [expr {$block::foot_diode_y + $odd * ($foot_length + $block::diode_stagger)}]
        lassign [antenna_diode [expr {$centre_x - $foot_width / 2}] $y $foot_width $foot_length] x y
        via2 [expr {$x - $rule::via2 / 2}] [expr {$y - $rule::via2 / 2}]
    }
}

# Draw the p+ guard ring
# Four taps overlap at the corners into one closed loop of p+ diffusion,
# strapped in met1 that widens outwards to carry the block's VSS current.
proc ::layout::guard_ring {x1 y1 x2 y2} {
    set width [expr {$rule::cut + 2 * $rule::tap_overlap}]
    set strap $block::ring_strap

    # Draw the bottom and top sides
    tap psd $x1 $y1 $x2 [expr {$y1 + $width}]
    tap psd $x1 [expr {$y2 - $width}] $x2 $y2

    # Draw the left and right sides
    tap psd $x1 $y1 [expr {$x1 + $width}] $y2
    tap psd [expr {$x2 - $width}] $y1 $x2 $y2

    # Strap the ring, wider on the outside
    rect metal1 [expr {$x1 - $strap + $width}] [expr {$y1 - $strap + $width}] \
        [expr {$x1 + $width}] $y2
    rect metal1 [expr {$x1 - $strap + $width}] [expr {$y1 - $strap + $width}] \
        $x2 [expr {$y1 + $width}]
    rect metal1 [expr {$x2 - $width}] [expr {$y1 - $strap + $width}] \
        [expr {$x2 - $width + $strap}] [expr {$y2 + $strap - $width}]
    rect metal1 [expr {$x1 - $strap + $width}] [expr {$y2 - $width}] \
        [expr {$x2 - $width + $strap}] [expr {$y2 + $strap - $width}]
}

# Draw the whole block
proc ::layout::rs_idac8 {} {
    variable params
    set block_params $params

    # Draw the cells
    rs_unit
    rs_unit_dummy
    rs_ref
    rs_vbc
    set vbc_width [lindex [dict get $::layout::sizes rs_vbc] 0]
    set plan [array_plan]
    set pitch_x [dict get $plan width]
    set pitch_y [dict get $plan height]
    set columns [expr {int([param array_columns]) + 2}]
    set rows [expr {int([param array_rows]) + 2}]
    set ring_width [expr {$rule::cut + 2 * $rule::tap_overlap}]
    set strap_offset [expr {$block::ring_strap - $ring_width}]

    # Lay out the left strip: ring, the VBN and VBC straps, the VBC branch
    set ring_x1 [expr {$block::edge + $strap_offset}]
    set vbn_x [expr {$ring_x1 + $ring_width + $block::ring_gap}]
    set vbc_x [expr {$vbn_x + $block::strap_pitch}]
    set branch_x [expr {$vbc_x + $block::strap_pitch + $block::ring_gap}]
    set array_x [round_up [expr {$branch_x + $vbc_width + $block::branch_gap}] $plan::step]
    set array_x2 [expr {$array_x + $columns * $pitch_x}]

    # Lay out the bottom, the top and the trunk
    set ring_y1 [expr {$block::edge + $strap_offset}]
    set array_y [round_up [expr {$ring_y1 + $ring_width + $block::ring_gap}] $plan::step]
    set array_y2 [expr {$array_y + $rows * $pitch_y}]
    set ring_x2 [expr {$array_x2 + $block::ring_gap + $ring_width}]
    set ring_y2 [expr {$array_y2 + $block::ring_gap + $ring_width}]
    set trunk_x [expr {$ring_x2 + $strap_offset + $block::trunk_gap}]
    set count [llength [::rsdac::netlist::select_pins]]
    set width [round_up [expr {$trunk_x + ($count - 1) * $block::trunk_pitch \
        + $block::trunk_width + $block::edge}] $plan::step]
    set height [round_up [expr {$ring_y2 + $strap_offset + $block::edge}] $plan::step]
    new_cell rs_idac8 $width $height
    puts [format "rs_idac8: block %.2f x %.2f um, array %.2f x %.2f um at (%.2f, %.2f)" \
        $width $height [expr {$array_x2 - $array_x}] [expr {$array_y2 - $array_y}] $array_x $array_y]
    puts [format "rs_idac8: guard ring (%.2f, %.2f) to (%.2f, %.2f), trunk from x = %.2f" \
        $ring_x1 $ring_y1 $ring_x2 $ring_y2 $trunk_x]
    puts [format "rs_idac8: VBN strap at x = %.2f, VBC strap at x = %.2f, rs_vbc at (%.2f, %.2f), VDD at x = %.2f" \
        $vbn_x $vbc_x $branch_x $array_y [expr {$branch_x + $block::vdd_offset}]]

    # Place the array
    foreach item [::rsdac::place::instances $block_params] {
        lassign $item name cell column row
        instance $cell $name [expr {$array_x + $column * $pitch_x}] \
            [expr {$array_y + $row * $pitch_y}]
    }

    # Place the VBC branch beside the bottom row
    # Its VSS rail and VBN stub line up with the row's VSS and VBN rails.
    instance rs_vbc vbc $branch_x $array_y

    # Draw the guard ring around the array and the strip
    guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # Join every row's VSS rail to the ring on both sides
    lassign [dict get $plan vss] vss_y1 vss_y2
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        rect metal1 [expr {$ring_x1 + $ring_width / 2}] [expr {$y + $vss_y1}] $array_x [expr {$y + $vss_y2}]
        rect metal1 $array_x2 [expr {$y + $vss_y1}] [expr {$ring_x2 - $ring_width / 2}] [expr {$y + $vss_y2}]
    }

    # Tie the ring rows' VBN and VBC rails to the ring
    # No device uses them, and a floating rail would leave the dc solution
    # of the extracted block without a path to ground.
    lassign [dict get $plan vbn] vbn_y1 vbn_y2
    lassign [dict get $plan vbc] vbc_y1 vbc_y2
    foreach row [list 0 [expr {$rows - 1}]] {
        set y [expr {$array_y + $row * $pitch_y}]
        foreach span [list [list $vbn_y1 $vbn_y2] [list $vbc_y1 $vbc_y2]] {
            lassign $span span_y1 span_y2
            rect metal1 $array_x2 [expr {$y + $span_y1}] [expr {$ring_x2 - $ring_width / 2}] [expr {$y + $span_y2}]
        }
    }

    # Tie the ring columns' IOUT columns to the bottom row's VSS rail
    lassign [dict get $plan column] column_x1 column_x2
    foreach column [list 0 [expr {$columns - 1}]] {
        set x [expr {$array_x + $column * $pitch_x + ($column_x1 + $column_x2 - $rule::via2) / 2}]
        set y [expr {$array_y + ($vss_y1 + $vss_y2 - $rule::via2) / 2}]
        via2 $x $y
        via1 [expr {$x + $rule::via2_overlap - $rule::via1_overlap + 0.01}] [expr {$y + 0.01}]
    }

    # Join the core rows' VBN and VBC rails to their straps
    set core_rows [expr {$rows - 2}]
    for {set row 1} {$row <= $core_rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        foreach strap [list $vbn_x $vbc_x] span [list [list $vbn_y1 $vbn_y2] [list $vbc_y1 $vbc_y2]] {
            lassign $span span_y1 span_y2
            set start [strap_tap $strap [expr {$y + ($span_y1 + $span_y2) / 2}]]
            rect metal1 $start [expr {$y + $span_y1}] $array_x [expr {$y + $span_y2}]
        }
    }

    # Join the branch's VBN stub to the VBN strap
    lassign [port_at rs_vbc VBN $branch_x $array_y] x1 y1 x2 y2
    set start [strap_tap $vbn_x [expr {($y1 + $y2) / 2}]]
    rect metal1 $start $y1 $x2 $y2

    # Join the branch's VBC to the VBC strap in met2
    # The via2 rises from the link, clear of the VBN link below.
    set cuts $block::cuts
    set via1_width [via_length $rule::via1 $rule::via1_pitch $cuts]
    set via2_width [via_length $rule::via2 $rule::via2_pitch $cuts]
    lassign [port_at rs_vbc VBC $branch_x $array_y] x1 y1 x2 y2
    set via_x [expr {($x1 + $x2 - $via1_width) / 2}]
    set via_y [expr {$y1 + 0.5}]
    via1 $via_x $via_y $cuts 1
    set via2_x [expr {$vbc_x + ($block::strap_width - $rule::via2) / 2}]
    via2 $via2_x $via_y 1 $cuts
    rect metal2 $via2_x $via_y [expr {$via_x + $via1_width}] [expr {$via_y + $rule::via1}]
    set vbc_bottom [expr {$via_y - $rule::metal3_overlap}]

    # Run the VBN and VBC straps up the strip
    # VBN carries on down past the ring to the IREF pin.
    set top_y [expr {$array_y + $core_rows * $pitch_y + ($vbc_y1 + $vbc_y2) / 2 \
        + $via2_width / 2 + $rule::metal3_overlap}]
    rect metal3 $vbn_x 0 [expr {$vbn_x + $block::strap_width}] $top_y
    rect metal3 $vbc_x $vbc_bottom [expr {$vbc_x + $block::strap_width}] $top_y

    # Bring VDD from the branch's rail down to its pin on a wide met3 strap
    lassign [port_at rs_vbc VDD $branch_x $array_y] x1 y1 x2 y2
    set vdd_x [expr {$branch_x + $block::vdd_offset}]
    set rail_y [expr {($y1 + $y2) / 2}]
    set via2_x [expr {$vdd_x + $block::strap_via_gap + $rule::via2_overlap}]
    set via1_x [expr {$via2_x + $via2_width + $rule::via2_overlap + $block::strap_via_gap + $rule::via1_overlap}]
    via2 $via2_x [expr {$rail_y - $rule::via2 / 2}] $cuts 1
    via1 $via1_x [expr {$rail_y - $rule::via1 / 2}] $cuts 1
    rect metal2 [expr {$via2_x - $rule::via2_overlap}] [expr {$rail_y - $rule::via1 / 2}] \
        [expr {$via1_x + $via1_width}] [expr {$rail_y + $rule::via1 / 2}]
    rect metal3 $vdd_x 0 [expr {$vdd_x + $block::vdd_width}] [expr {$rail_y + $rule::via2 / 2 + $rule::metal3_overlap}]

    # Bring the guard ring's bottom strap to the block's edge
    set strap_y2 [expr {$ring_y1 + $ring_width}]
    rect metal1 [expr {$ring_x1 - $strap_offset}] 0 [expr {$ring_x2 - $ring_width + $block::ring_strap}] $strap_y2

    # Lay a met4 VSS strap over the bottom strap and stack vias up to it
    # Each stack steps sideways from via1 to via2 to via3, with four cuts
    # in each, so that no cut sits on another.
    set vss_x1 $array_x
    set vss_x2 [expr {$ring_x2 - $ring_width}]
    rect metal4 $vss_x1 0 $vss_x2 $strap_y2
    set via3_width [via_length $rule::via3 $rule::via3_pitch $cuts]
    set stack_y [expr {($block::edge + $strap_y2) / 2}]
    set stack_width [expr {$via1_width + $via2_width + $via3_width + 2 * $block::vss_stack_gap}]
    for {set x [expr {$vss_x1 + $block::vss_stack_start}]} {$x + $stack_width < $vss_x2} \
            {set x [expr {$x + $block::vss_stack_pitch}]} {
        set via2_x [expr {$x + $via1_width + $block::vss_stack_gap}]
        set via3_x [expr {$via2_x + $via2_width + $block::vss_stack_gap}]
        via1 $x [expr {$stack_y - $via1_width / 2}] $cuts $cuts
        via2 $via2_x [expr {$stack_y - $via2_width / 2}] $cuts $cuts
        via3 $via3_x [expr {$stack_y - $via3_width / 2}] $cuts $cuts
        set half [expr {$via2_width / 2}]
        rect metal2 [expr {$x - $rule::via1_overlap}] [expr {$stack_y - $half}] \
            [expr {$via2_x + $via2_width + $rule::via2_overlap}] [expr {$stack_y + $half}]
        set half [expr {$via3_width / 2 + $rule::metal4_overlap}]
        rect metal3 [expr {$via2_x - $rule::metal3_overlap}] [expr {$stack_y - $half}] \
            [expr {$via3_x + $via3_width}] [expr {$stack_y + $half}]
    }

    # Draw the SEL tracks and the trunk
    # Track k of every core row ends at trunk line k. Line 0 sits nearest
    # the ring and carries the lowest track, so each track's via2 pad may
    # hang below it where the track beneath has already ended.
    lassign [dict get $plan band] band_y1 band_y2
    lassign [dict get $plan stub] stub_x1 stub_x2
    set track_pitch [expr {$plan::band / $count}]
    set first_x [expr {$array_x + $pitch_x}]
    for {set row 1} {$row <= $core_rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        for {set bit 0} {$bit < $count} {incr bit} {
            set centre [expr {$y + $band_y1 + ($bit + 0.5) * $track_pitch}]
            set line_x [expr {$trunk_x + $bit * $block::trunk_pitch}]
            set via_x [expr {$line_x + ($block::trunk_width - $rule::via2) / 2}]
            rect metal2 $first_x [expr {$centre - $block::track_width / 2}] \
                [expr {$via_x + $rule::via2 + $rule::via2_overlap}] [expr {$centre + $block::track_width / 2}]
            via2 $via_x [expr {$centre + $block::track_width / 2 - $rule::via2}]
        }
    }
    set trunk_top [expr {$array_y + $core_rows * $pitch_y + $band_y2}]
    for {set bit 0} {$bit < $count} {incr bit} {
        set line_x [expr {$trunk_x + $bit * $block::trunk_pitch}]
        rect metal3 $line_x 0 [expr {$line_x + $block::trunk_width}] $trunk_top
    }
    select_diodes $trunk_x $array_y $pitch_y $core_rows $band_y1 $track_pitch

    # Tap each unit onto its own track
    foreach item [::rsdac::place::instances $block_params] {
        lassign $item name cell column row component
        if {$cell ne "rs_unit"} {
            continue
        }
        set x [expr {$array_x + $column * $pitch_x + $stub_x1 + $rule::via1_overlap}]
        set centre [expr {$array_y + $row * $pitch_y + $band_y1 + ($component + 0.5) * $track_pitch}]
        via1 $x [expr {$centre - $rule::via1 / 2}]
    }

    # Join the IOUT columns on met4 over the top ring row
    lassign [dict get $plan column] column_x1 column_x2
    set bar_y1 [expr {$array_y + ($rows - 1) * $pitch_y + $block::bar_y}]
    set bar_y2 [expr {$bar_y1 + $block::bar_height}]
    set via_y [expr {($bar_y1 + $bar_y2 - $rule::via3) / 2}]
    for {set column 1} {$column <= $columns - 2} {incr column} {
        set x [expr {$array_x + $column * $pitch_x + ($column_x1 + $column_x2 - $rule::via3) / 2}]
        rect via3 $x $via_y [expr {$x + $rule::via3}] [expr {$via_y + $rule::via3}]
    }
    set bar_x1 [expr {$array_x + $pitch_x + $column_x1}]
    set bar_x2 [expr {$array_x + ($columns - 2) * $pitch_x + $column_x2}]
    rect metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2

    # Bring IOUT up to the top edge from the bar's middle
    set iout_x1 [snap [expr {($bar_x1 + $bar_x2 - $block::iout_width) / 2}]]
    set iout_x2 [expr {$iout_x1 + $block::iout_width}]
    rect metal4 $iout_x1 $bar_y1 $iout_x2 $height

    # Label the pins on the block's edges
    # VSS keeps its met1 pin on the ring's bottom strap and gets a second one
    # on the met4 strap above it. Magic's port command takes the one label
    # inside the box, and the VDD and IREF labels lie inside the met1 VSS
    # strap, so VSS is labelled first; labelled after them, its use and
    # class would not be set.
    set pin $block::pin_length
    label_port VSS 2 metal1 [expr {$ring_x1 + $ring_width}] 0 \
        [expr {$ring_x2 - $ring_width}] $strap_y2 ground
    label_port VSS 2 metal4 $vss_x1 0 $vss_x2 $strap_y2 ground
    label_port VDD 1 metal3 $vdd_x 0 [expr {$vdd_x + $block::vdd_width}] $pin power
    label_port IREF 3 metal3 $vbn_x 0 [expr {$vbn_x + $block::strap_width}] $pin signal input
    label_port IOUT 4 metal4 $iout_x1 [expr {$height - $pin}] $iout_x2 $height signal output
    set index 5
    foreach name [::rsdac::netlist::select_pins] {
        regexp {\[([0-9]+)\]} $name -> bit
        set line_x [expr {$trunk_x + $bit * $block::trunk_pitch}]
        label_port $name $index metal3 $line_x 0 [expr {$line_x + $block::trunk_width}] $pin \
            signal input
        incr index
    }
}
