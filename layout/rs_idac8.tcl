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
    variable via3 0.32
    variable bar_y 4.0
    variable bar_height 1.0
    variable pin_length 0.5
    variable vdd_offset 2.0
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
# right of it, both centred on y. Returns the via1 pad's left edge, where the
# met1 wire should start.
proc ::layout::strap_tap {x y} {
    set via2_x [expr {$x + ($block::strap_width - $rule::via2) / 2}]
    set via1_x [expr {$x + $block::strap_width + $block::strap_via_gap + $rule::via1_overlap}]
    via2 $via2_x [expr {$y - $rule::via2 / 2}]
    via1 $via1_x [expr {$y - $rule::via1 / 2}]
    rect metal2 [expr {$via2_x - $rule::via2_overlap}] [expr {$y - $rule::via1 / 2}] \
        [expr {$via1_x + $rule::via1}] [expr {$y + $rule::via1 / 2}]
    return [expr {$via1_x - $rule::via1_overlap}]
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
    lassign [port_at rs_vbc VBC $branch_x $array_y] x1 y1 x2 y2
    set via_x [expr {($x1 + $x2 - $rule::via1) / 2}]
    set via_y [expr {$y1 + 0.5}]
    via1 $via_x $via_y
    set link_y [expr {$via_y + $rule::via1 / 2}]
    set via2_x [expr {$vbc_x + ($block::strap_width - $rule::via2) / 2}]
    via2 $via2_x [expr {$link_y - $rule::via2 / 2}]
    rect metal2 $via2_x $via_y [expr {$via_x + $rule::via1}] [expr {$via_y + $rule::via1}]
    set vbc_bottom [expr {$link_y - $rule::via2}]

    # Run the VBN and VBC straps up the strip
    # VBN carries on down past the ring to the IREF pin.
    set top_y [expr {$array_y + $core_rows * $pitch_y + ($vbc_y1 + $vbc_y2) / 2 + $rule::via2}]
    rect metal3 $vbn_x 0 [expr {$vbn_x + $block::strap_width}] $top_y
    rect metal3 $vbc_x $vbc_bottom [expr {$vbc_x + $block::strap_width}] $top_y

    # Bring VDD from the branch's rail down to its pin
    lassign [port_at rs_vbc VDD $branch_x $array_y] x1 y1 x2 y2
    set vdd_x [expr {$branch_x + $block::vdd_offset}]
    set rail_y [expr {($y1 + $y2) / 2}]
    set via1_x [expr {$vdd_x + $block::strap_width + $block::strap_via_gap + $rule::via1_overlap}]
    via2 [expr {$vdd_x + ($block::strap_width - $rule::via2) / 2}] [expr {$rail_y - $rule::via2 / 2}]
    via1 $via1_x [expr {$rail_y - $rule::via1 / 2}]
    rect metal2 [expr {$vdd_x + ($block::strap_width - $rule::via2) / 2 - $rule::via2_overlap}] \
        [expr {$rail_y - $rule::via1 / 2}] [expr {$via1_x + $rule::via1}] [expr {$rail_y + $rule::via1 / 2}]
    rect metal3 $vdd_x 0 [expr {$vdd_x + $block::strap_width}] [expr {$rail_y + $rule::via2 / 2 + $rule::metal3_overlap}]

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
    set via_y [expr {($bar_y1 + $bar_y2 - $block::via3) / 2}]
    for {set column 1} {$column <= $columns - 2} {incr column} {
        set x [expr {$array_x + $column * $pitch_x + ($column_x1 + $column_x2 - $block::via3) / 2}]
        rect via3 $x $via_y [expr {$x + $block::via3}] [expr {$via_y + $block::via3}]
    }
    set bar_x1 [expr {$array_x + $pitch_x + $column_x1}]
    set bar_x2 [expr {$array_x + ($columns - 2) * $pitch_x + $column_x2}]
    rect metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2

    # Label the pins
    set pin $block::pin_length
    label_port VDD 1 metal3 $vdd_x 0 [expr {$vdd_x + $block::strap_width}] $pin power
    label_port VSS 2 metal1 [expr {$ring_x1 + $ring_width}] [expr {$ring_y1 - $strap_offset}] \
        [expr {$ring_x2 - $ring_width}] [expr {$ring_y1 + $ring_width}] ground
    label_port IREF 3 metal3 $vbn_x 0 [expr {$vbn_x + $block::strap_width}] $pin
    label_port IOUT 4 metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    set index 5
    foreach name [::rsdac::netlist::select_pins] {
        regexp {\[([0-9]+)\]} $name -> bit
        set line_x [expr {$trunk_x + $bit * $block::trunk_pitch}]
        label_port $name $index metal3 $line_x 0 [expr {$line_x + $block::trunk_width}] $pin
        incr index
    }
}
