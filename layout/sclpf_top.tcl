# rs_sclpf layout generator

source [file join [file dirname [file normalize [info script]]] sclpf_cells.tcl]

namespace eval ::layout::sclpf {
    variable generators {
        rs_cap_unit     ::layout::sclpf::rs_cap_unit
        rs_trim_switch  ::layout::sclpf::rs_trim_switch
        rs_phase_switch ::layout::sclpf::rs_phase_switch
        rs_sclpf_clock  ::layout::sclpf::rs_sclpf_clock
        rs_sclpf        ::layout::sclpf::rs_sclpf
    }
}

# Set the block's floor plan, in um
# The capacitor array sits above the switch row, with the trunks of its
# nets on its left and the bus that carries them to the switches below it.
# A VSS shield runs between every two tracks, trunks or bus lines, because
# a net that couples to another breaks the sum of the bank's components:
# without the shields the extracted block measured 55 fF between two
# components and 47 fF from one to VOUT.
# Met3 that does not belong to a unit's bottom plate keeps 1.4 um from every
# capm plate, a little over the kit's 1.34 um (capm.11) and 1.2 um from the
# plate's edge (capm.2b_a). The units stand 2.5 um apart in x, which keeps
# their sized plates 1.2 um apart (capm.2b).
namespace eval ::layout::sclpf::top {
    variable pitch_x 2.5
    variable clearance 1.4
    variable track_width 0.34
    variable track_pitch 0.74
    variable trunk_pitch 0.8
    variable trunk_width 0.4
    variable stub_width 0.4
    variable edge 1.0
    variable ring_gap 0.8
    variable ring_strap 1.0
    variable cell_gap 2.4
    variable line_gap 1.0
    variable stack_room 2.4
    variable spine_gap 2.8
    variable spine_width 1.0
    variable pin_length 0.5
}

# Place the array in common centroid
# The bank's 11 components and C2 take the weights of rsdac place, C2 as the
# twelfth. Gives the grid of the core, bottom row first, with a net or D in
# each slot.
proc ::layout::sclpf::top::core {} {
    set columns [::layout::sclpf::param array_columns]
    set rows [::layout::sclpf::param array_rows]
    set weights [concat [::rsdac::weights::nominal un [expr {int([::layout::sclpf::param bank_bits])}]] \
        [expr {int([::layout::sclpf::param c2_units])}]]
    set grid [::rsdac::place::plan $weights [expr {int($columns)}] [expr {int($rows)}] 0]
    lassign [::rsdac::place::worst [::rsdac::place::measure $weights $grid]] name offset
    if {$offset > $::rsdac::place::limit + 1e-9} {
        error "the array's component $name lies $offset pitches from the centre"
    }
    set last [expr {[llength $weights] - 1}]
    return [lmap row $grid {
        lmap slot $row {expr {$slot eq "D" ? "D" : ($slot == $last ? "VOUT" : "bank$slot")}}
    }]
}

# Place one instance with its lower left corner at x, y
proc ::layout::sclpf::top::instance {cell name x y} {
    box values [::layout::snap $x]um [::layout::snap $y]um [::layout::snap $x]um [::layout::snap $y]um
    getcell $cell
    identify $name
}

# Order the nets of a row on the tracks under it
# VOUT takes the track nearest the row, so that the stubs of C2's many
# units cross no other net's track. With VOUT on the lowest track they
# coupled 19 fF from component 5 to VOUT. The bank's nets follow by their
# count of units in the row, most first, since each stub crosses every
# track above its own.
proc ::layout::sclpf::top::row_slots {slots} {
    set counts {}
    foreach net $slots {
        if {$net ne "D" && $net ne "VOUT"} {
            dict incr counts $net
        }
    }
    set ranked [lsort -integer -decreasing -stride 2 -index 1 [lsort -dictionary -stride 2 $counts]]
    set order [dict keys $ranked]
    if {"VOUT" in $slots} {
        set order [linsert $order 0 VOUT]
    }
    return $order
}

# Give a track's rectangle in the channel under a row
# A slot of half a step is the shield between two tracks.
proc ::layout::sclpf::top::track {row_y slot x1 x2} {
    variable clearance
    variable track_width
    variable track_pitch
    set top [expr {$row_y + $::layout::sclpf::unit::enclosure - $clearance - 2 * $slot * $track_pitch}]
    return [list $x1 [expr {$top - $track_width}] $x2 $top]
}

# Drop a via3 centred at x, y
# Magic's via3 holds the met3 enclosure on two sides, and the met3 pad adds
# it on the other two. The met4 pad takes the kit's 0.065 um beyond the
# cut's 0.06.
proc ::layout::sclpf::top::via3 {x y} {
    set half [expr {$::layout::rule::via3 / 2}]
    set pad [expr {$half + 0.005}]
    ::layout::rect metal3 [expr {$x - $half - 0.03}] [expr {$y - $half}] [expr {$x + $half + 0.03}] \
        [expr {$y + $half}]
    ::layout::rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    ::layout::rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# Draw a met4 wire between two points on one x
# The wire ends at the points, where a via's pad or an edge takes over.
proc ::layout::sclpf::top::vertical {x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    ::layout::rect metal4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] \
        [expr {max($y1, $y2)}]
}

# Stack vias from met1 up to met4, centred at x, y
# Each via takes two cuts a side, as the block's supply straps do.
proc ::layout::sclpf::top::stack {x y} {
    set cuts 2
    set width [::layout::via_length $::layout::rule::via1 $::layout::rule::via1_pitch $cuts]
    ::layout::via1 [expr {$x - $width / 2}] [expr {$y - $width / 2}] $cuts $cuts
    set width [::layout::via_length $::layout::rule::via2 $::layout::rule::via2_pitch $cuts]
    ::layout::via2 [expr {$x - $width / 2}] [expr {$y - $width / 2}] $cuts $cuts
    set width [::layout::via_length $::layout::rule::via3 $::layout::rule::via3_pitch $cuts]
    ::layout::via3 [expr {$x - $width / 2}] [expr {$y - $width / 2}] $cuts $cuts
}

# Draw the p+ guard ring with its met1 strap
# Four taps overlap at the corners into one loop, strapped in met1 that
# widens outwards.
proc ::layout::sclpf::top::ring {x1 y1 x2 y2} {
    variable ring_strap
    set width [expr {$::layout::rule::cut + 2 * $::layout::rule::tap_overlap}]
    ::layout::tap psd $x1 $y1 $x2 [expr {$y1 + $width}]
    ::layout::tap psd $x1 [expr {$y2 - $width}] $x2 $y2
    ::layout::tap psd $x1 $y1 [expr {$x1 + $width}] $y2
    ::layout::tap psd [expr {$x2 - $width}] $y1 $x2 $y2
    set out [expr {$ring_strap - $width}]
    ::layout::rect metal1 [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $width}] [expr {$y2 + $out}]
    ::layout::rect metal1 [expr {$x2 - $width}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    ::layout::rect metal1 [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $width}]
    ::layout::rect metal1 [expr {$x1 - $out}] [expr {$y2 - $width}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    return $width
}

# Draw the whole filter
proc ::layout::sclpf::rs_sclpf {} {
    namespace upvar top pitch_x pitch_x clearance clearance track_width track_width \
        track_pitch track_pitch trunk_pitch trunk_pitch trunk_width trunk_width \
        stub_width stub_width edge edge ring_gap ring_gap ring_strap ring_strap \
        cell_gap cell_gap line_gap line_gap stack_room stack_room spine_gap spine_gap \
        spine_width spine_width pin_length pin_length
    set enclosure $unit::enclosure

    # Draw the cells
    rs_cap_unit
    rs_trim_switch
    rs_phase_switch
    rs_sclpf_clock
    lassign [dict get $::layout::sizes rs_cap_unit] unit_size
    lassign [dict get $::layout::sizes rs_trim_switch] trim_width switch_height
    lassign [dict get $::layout::sizes rs_phase_switch] phase_width phase_height
    lassign [dict get $::layout::sizes rs_sclpf_clock] clock_width clock_height
    if {abs($phase_height - $switch_height) > 1e-6} {
        error "the trim and phase switches differ in height, $switch_height and $phase_height um"
    }
    variable risers

    # Plan the array and size its rows
    # The channel under a row holds a track for each of the row's nets and
    # a shield between each two.
    set grid [top::core]
    set columns [expr {[llength [lindex $grid 0]] + 2}]
    set rows [expr {[llength $grid] + 2}]
    set bank_count [llength [::rsdac::weights::nominal un [expr {int([param bank_bits])}]]]
    set nets {}
    for {set k 0} {$k < $bank_count} {incr k} {
        lappend nets bank$k
    }
    lappend nets VOUT
    set most 0
    foreach row $grid {
        set most [expr {max($most, [llength [lsort -unique [lsearch -all -inline -not $row D]]])}]
    }
    set lines [expr {2 * $most - 1}]
    set pitch_y [::layout::round_up [expr {[param unit_l] + 2 * $clearance + $lines * $track_width \
        + ($lines - 1) * ($track_pitch - $track_width)}] 0.1]

    # Lay out the left strip, the array and the spine across
    set trunk_x0 [expr {$edge + $trunk_width / 2}]
    set trunk_x [dict create]
    set index 0
    foreach net $nets {
        dict set trunk_x $net [expr {$trunk_x0 + 2 * $index * $trunk_pitch}]
        incr index
    }
    set shield_x [lmap net [lrange $nets 1 end] {expr {[dict get $trunk_x $net] - $trunk_pitch}}]
    set trunk_end [expr {$trunk_x0 + 2 * ($index - 1) * $trunk_pitch + $trunk_width / 2}]
    set array_x [::layout::round_up [expr {$trunk_end + $clearance}] 0.1]
    set array_x2 [expr {$array_x + ($columns - 1) * $pitch_x + $unit_size}]
    set spine_x1 [expr {$array_x + ($columns - 1) * $pitch_x + $spine_gap}]
    set spine_x2 [expr {$spine_x1 + $spine_width}]

    # Lay out the switch row and its ring across
    set ring_width [expr {$::layout::rule::cut + 2 * $::layout::rule::tap_overlap}]
    set ring_out [expr {$ring_strap - $ring_width}]
    set switch_x [::layout::round_up [expr {$trunk_end + $stack_room}] 0.1]
    set count $bank_count
    set phase2_x [expr {$switch_x + $count * $trim_width}]
    set phase1_x [expr {$phase2_x + $phase_width + $cell_gap}]
    set clock_x [expr {$phase1_x + $phase_width + $cell_gap}]
    set ring_x1 [expr {$edge + $ring_out}]
    set ring_x2 [expr {$clock_x + $clock_width + $ring_gap + $ring_width}]

    # Lay out the rows up the block
    set ring_y1 [expr {$edge + $ring_out}]
    set line_y [expr {$ring_y1 + $ring_width + $ring_gap + $line_gap}]
    set phi_y [dict create phi1 $line_y phi2 [expr {$line_y + $track_pitch}]]
    set switch_y [::layout::round_up [expr {$line_y + $track_pitch + $track_width + $line_gap}] 0.1]
    set ring_y2 [expr {$switch_y + max($switch_height, $clock_height) + $ring_gap + $ring_width}]
    set bus_nets [concat $nets plate]
    set bus_y [expr {$ring_y2 + $ring_out + $line_gap}]
    set bus [dict create]
    set index 0
    foreach net [lreverse $bus_nets] {
        dict set bus $net [expr {$bus_y + 2 * $index * $track_pitch}]
        incr index
    }
    set bus_shields [lmap net [lrange [lreverse $bus_nets] 1 end] {
        expr {[dict get $bus $net] - $track_pitch}
    }]
    set bus_top [expr {$bus_y + 2 * ($index - 1) * $track_pitch + $track_width}]
    set array_y [::layout::round_up [expr {$bus_top + $clearance - $enclosure}] 0.1]
    set array_y2 [expr {$array_y + ($rows - 1) * $pitch_y + $unit_size}]
    set width [::layout::round_up [expr {max($ring_x2 + $ring_out, $spine_x2) + $edge}] 0.1]
    set height [::layout::round_up [expr {$array_y2 + $edge}] 0.1]
    ::layout::new_cell rs_sclpf $width $height
    puts [format "rs_sclpf: block %.2f x %.2f um, array %d x %d units at (%.2f, %.2f), pitch %.2f x %.2f um" \
        $width $height $columns $rows $array_x $array_y $pitch_x $pitch_y]
    puts [format "rs_sclpf: switch row at (%.2f, %.2f), clock generator at x = %.2f, guard ring (%.2f, %.2f) to (%.2f, %.2f)" \
        $switch_x $switch_y $clock_x $ring_x1 $ring_y1 $ring_x2 $ring_y2]

    # Place the units, the ring of tied-off units around the core
    set units {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set net D
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set net [lindex $grid $row-1 $column-1]
            }
            set x [expr {$array_x + $column * $pitch_x}]
            set y [expr {$array_y + $row * $pitch_y}]
            top::instance rs_cap_unit unit_${column}_$row $x $y
            lappend units [list $column $row $net]
        }
    }

    # Join each row's bottom plates on a met3 strip to the spine
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        ::layout::rect metal3 $array_x $y $spine_x2 [expr {$y + $unit_size}]
    }
    ::layout::rect metal3 $spine_x1 $array_y $spine_x2 $array_y2

    # Tie each tied-off unit's top plate to its row's strip
    # The via3 sits in the gap right of the unit, clear of both plates.
    set centre [expr {$unit_size / 2}]
    foreach unit $units {
        lassign $unit column row net
        if {$net ne "D"} {
            continue
        }
        set x [expr {$array_x + $column * $pitch_x + $centre}]
        set y [expr {$array_y + $row * $pitch_y + $centre}]
        set gap_x [expr {$x + $pitch_x / 2}]
        ::layout::rect metal4 $x [expr {$y - $stub_width / 2}] $gap_x [expr {$y + $stub_width / 2}]
        top::via3 $gap_x $y
    }

    # Give every row's nets their tracks and run each unit's stub down to its track
    set reach [dict create]
    set shield_reach {}
    for {set row 1} {$row < $rows - 1} {incr row} {
        set row_y [expr {$array_y + $row * $pitch_y}]
        set slots [top::row_slots [lindex $grid $row-1]]
        set last [dict create]
        foreach unit $units {
            lassign $unit column unit_row net
            if {$unit_row != $row || $net eq "D"} {
                continue
            }
            set x [expr {$array_x + $column * $pitch_x + $centre}]
            set slot [lsearch -exact $slots $net]
            lassign [top::track $row_y $slot 0 0] - ty1 - ty2
            set ty [expr {($ty1 + $ty2) / 2}]
            top::vertical $x [expr {$row_y + $centre}] $ty $stub_width
            top::via3 $x $ty
            dict set last $net [expr {max([expr {[dict exists $last $net] ? [dict get $last $net] : 0}], $x)}]
        }

        # Run the shields between the tracks from the trunks to the spine
        for {set slot 0} {$slot < [llength $slots] - 1} {incr slot} {
            set rect [top::track $row_y [expr {$slot + 0.5}] [expr {$trunk_x0 - $trunk_width / 2}] $spine_x1]
            ::layout::rect metal3 {*}$rect
            set y [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
            foreach x $shield_x {
                top::via3 $x $y
            }
            lappend shield_reach $y
        }

        # Run the tracks left to their trunks
        set slot 0
        foreach net $slots {
            set x [dict get $trunk_x $net]
            set rect [top::track $row_y $slot [expr {$x - 0.2}] [expr {[dict get $last $net] + 0.2}]]
            ::layout::rect metal3 {*}$rect
            set ty [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
            top::via3 $x $ty
            dict set reach $net [expr {max([expr {[dict exists $reach $net] ? [dict get $reach $net] : 0}], $ty)}]
            incr slot
        }
    }

    # Place the switch row and the clock generator
    for {set k 0} {$k < $count} {incr k} {
        top::instance rs_trim_switch trim$k [expr {$switch_x + $k * $trim_width}] $switch_y
    }
    top::instance rs_phase_switch phase2 $phase2_x $switch_y
    top::instance rs_phase_switch phase1 $phase1_x $switch_y
    top::instance rs_sclpf_clock clock $clock_x $switch_y

    # Bridge the rails across the gaps and join VSS to the ring
    set rail $::layout::plan::rail
    lassign [rail_span $switch_height] vdd_y1 vdd_y2
    lassign [rail_span $clock_height] clock_vdd_y1 clock_vdd_y2
    set vdd_y1 [expr {$switch_y + $vdd_y1}]
    set vdd_y2 [expr {$switch_y + $vdd_y2}]
    ::layout::rect metal1 [expr {$ring_x1 + $ring_width / 2}] $switch_y \
        [expr {$ring_x2 - $ring_width / 2}] [expr {$switch_y + $rail}]
    ::layout::rect metal1 [expr {$phase2_x + $phase_width}] $vdd_y1 $phase1_x $vdd_y2
    set jog_x [expr {$phase1_x + $phase_width + $cell_gap / 2}]
    ::layout::rect metal1 [expr {$phase1_x + $phase_width}] $vdd_y1 [expr {$jog_x + $rail / 2}] $vdd_y2
    ::layout::rect metal1 [expr {$jog_x - $rail / 2}] $vdd_y1 [expr {$jog_x + $rail / 2}] \
        [expr {$switch_y + $clock_vdd_y2}]
    ::layout::rect metal1 [expr {$jog_x - $rail / 2}] [expr {$switch_y + $clock_vdd_y1}] $clock_x \
        [expr {$switch_y + $clock_vdd_y2}]

    # Take VDD up to met4 left of the row and down to its pin
    set vdd_x [expr {$switch_x - $stack_room / 2}]
    set vdd_y [expr {($vdd_y1 + $vdd_y2) / 2}]
    ::layout::rect metal1 [expr {$vdd_x - 0.5}] $vdd_y1 $switch_x $vdd_y2
    top::stack $vdd_x $vdd_y
    top::vertical $vdd_x 0 $vdd_y 1.0

    # Draw the guard ring around the switches and the clock generator
    top::ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # Extend the plate and VIN into the gap between the phase switches
    variable track_spans
    lassign [dict get $track_spans rs_phase_switch A] a_y1 a_y2
    set plate_x [expr {$phase2_x + $phase_width + 0.3}]
    set vin_x [expr {$phase1_x - 0.3}]
    ::layout::rect metal3 [expr {$phase2_x + $phase_width}] [expr {$switch_y + $a_y1}] \
        [expr {$plate_x + 0.3}] [expr {$switch_y + $a_y2}]
    ::layout::rect metal3 [expr {$vin_x - 0.3}] [expr {$switch_y + $a_y1}] $phase1_x \
        [expr {$switch_y + $a_y2}]
    set a_y [expr {$switch_y + ($a_y1 + $a_y2) / 2}]
    top::via3 $plate_x $a_y
    top::via3 $vin_x $a_y
    top::vertical $vin_x 0 $a_y

    # Run the B risers up to their bus lines
    set cell_top [expr {$switch_y + $switch_height}]
    set ups {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [dict get $risers rs_trim_switch B] x1 x2
        lappend ups bank$k [expr {$switch_x + $k * $trim_width + ($x1 + $x2) / 2}] $cell_top
    }
    lassign [dict get $risers rs_phase_switch B] x1 x2
    lappend ups VOUT [expr {$phase2_x + ($x1 + $x2) / 2}] $cell_top
    lappend ups plate [expr {$phase1_x + ($x1 + $x2) / 2}] $cell_top
    lappend ups plate $plate_x $a_y
    set spans [dict create]
    foreach {net x y} $ups {
        set line [expr {[dict get $bus $net] + $track_width / 2}]
        top::vertical $x $y $line
        top::via3 $x $line
        dict lappend spans $net $x
    }

    # Bring the trunks down to their bus lines and up to their last track
    foreach net $nets {
        set x [dict get $trunk_x $net]
        set line [expr {[dict get $bus $net] + $track_width / 2}]
        set top_y [expr {$net eq "VOUT" ? $height : [dict get $reach $net]}]
        top::vertical $x $line $top_y $trunk_width
        top::via3 $x $line
        dict lappend spans $net $x
    }

    # Draw the shields of the trunks and the bus
    # The trunks' shields take VSS from the channels' shields, and the bus's
    # from the spine's drop.
    set drop_x [expr {($spine_x1 + $spine_x2) / 2}]
    foreach x $shield_x {
        top::vertical $x [lindex $bus_shields 0] [tcl::mathfunc::max {*}$shield_reach] $trunk_width
    }
    foreach y $bus_shields {
        ::layout::rect metal3 [expr {$trunk_x0 - $trunk_width / 2}] $y [expr {$drop_x + 0.5}] \
            [expr {$y + $track_width}]
        foreach x [concat $shield_x $drop_x] {
            top::via3 $x [expr {$y + $track_width / 2}]
        }
    }

    # Draw the bus lines
    dict for {net xs} $spans {
        set y [dict get $bus $net]
        ::layout::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track_width}]
    }

    # Join the phases to the phase switches below the row
    set lines [dict create]
    foreach {cell x net port} [list rs_phase_switch $phase1_x phi1 EN rs_phase_switch $phase2_x phi2 EN \
            rs_sclpf_clock $clock_x phi1 PHI1 rs_sclpf_clock $clock_x phi2 PHI2] {
        lassign [dict get $risers $cell $port] x1 x2
        set x [expr {$x + ($x1 + $x2) / 2}]
        set line [expr {[dict get $phi_y $net] + $track_width / 2}]
        top::vertical $x $switch_y $line
        top::via3 $x $line
        dict lappend lines $net $x
    }
    dict for {net xs} $lines {
        set y [dict get $phi_y $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        ::layout::rect metal3 $x1 $y $x2 [expr {$y + $track_width}]
        box values [::layout::snap $x1]um [::layout::snap $y]um [::layout::snap $x2]um \
            [::layout::snap [expr {$y + $track_width}]]um
        label $net c metal3
    }

    # Take the array's VSS down from the spine to the ring
    set used [concat [lmap {net x y} $ups {set x}] [dict values $trunk_x]]
    foreach x $used {
        if {abs($x - $drop_x) < 1.2} {
            error "the spine's drop at x = $drop_x um meets a riser at x = $x um"
        }
    }
    set strap_y [expr {$ring_y2 - $ring_width / 2}]
    top::vertical $drop_x $strap_y [expr {$array_y + $centre}] 1.0
    top::via3 $drop_x [expr {$array_y + $centre}]
    top::stack $drop_x $strap_y

    # Run the trim enables and CLK down to their pins
    set downs {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [dict get $risers rs_trim_switch EN] x1 x2
        lappend downs TRIM\[$k\] [expr {$switch_x + $k * $trim_width + ($x1 + $x2) / 2}]
    }
    lassign [dict get $risers rs_sclpf_clock CLK] x1 x2
    set clk_x [expr {$clock_x + ($x1 + $x2) / 2}]
    top::vertical $clk_x 0 $switch_y
    foreach {name x} $downs {
        top::vertical $x 0 $switch_y
    }

    # Label the pins on the block's edges
    # VSS is labelled first, since the VDD label lies inside its met1 strap
    # along the bottom edge.
    set half 0.2
    ::layout::rect metal1 [expr {$ring_x1 - $ring_out}] 0 [expr {$ring_x2 + $ring_out}] \
        [expr {$ring_y1 + $ring_width}]
    ::layout::label_port VSS 2 metal1 [expr {$ring_x1 + $ring_width}] 0 [expr {$ring_x2 - $ring_width}] \
        [expr {$ring_y1 + $ring_width}] ground
    ::layout::label_port VDD 1 metal4 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $pin_length power
    ::layout::label_port VIN 3 metal4 [expr {$vin_x - $half}] 0 [expr {$vin_x + $half}] $pin_length \
        signal input
    set vout_x [dict get $trunk_x VOUT]
    ::layout::label_port VOUT 4 metal4 [expr {$vout_x - $trunk_width / 2}] [expr {$height - $pin_length}] \
        [expr {$vout_x + $trunk_width / 2}] $height signal output
    ::layout::label_port CLK 5 metal4 [expr {$clk_x - $half}] 0 [expr {$clk_x + $half}] $pin_length \
        signal input
    set index 6
    foreach name [::rsdac::netlist::trim_pins] {
        set x [dict get $downs $name]
        ::layout::label_port $name $index metal4 [expr {$x - $half}] 0 [expr {$x + $half}] $pin_length \
            signal input
        incr index
    }
}
