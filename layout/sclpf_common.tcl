# rs_sclpf layout helpers

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Load the filter's parameters
set ::layout::filter [::rsdac::params::filter]

# Set the transistor cells' floor plan, in um
# Each cell holds nfets in a row on a p+ tap and VSS rail, pfets in a row in
# an n-well under an n+ tap and VDD rail, and a channel of met3 tracks
# between the rows. Every device is one diffusion column with its gate
# across it. Its terminals rise or fall to the tracks on met2 lanes: the
# near contact on the lane over the column, the far contact on a lane to
# its left, the gate on a lane to its right.
namespace eval ::layout::sclpf {
    variable lane_offset 0.5
    variable column_gap 0.5
    variable gate_gap 0.32
    variable contact_gap 0.1
    variable track_least 0.9
    variable track_pitch 0.7
    variable track_width 0.3
    variable channel_margin 0.45
    variable well_margin 0.18
    variable top_tap_inset 0.18
    variable edge 0.3
    variable generators {}
}

# Read one filter parameter
# The layout reads the array's floor plan, which the netlist writer does
# not need, so a missing parameter is refused here by name.
proc ::layout::sclpf::param {name} {
    if {![dict exists $::layout::filter $name]} {
        error "rsdac/rs_sclpf_params.tcl lacks parameter $name"
    }
    return [dict get $::layout::filter $name]
}

# Give the Magic layer of a kit device
proc ::layout::sclpf::layer {kind} {
    return [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet} $kind]
}

# Give the length of diffusion from a gate's edge to the column's end
proc ::layout::sclpf::end_length {} {
    variable contact_gap
    return [expr {$::layout::rule::diffusion_end + $::layout::rule::cut + $contact_gap}]
}

# Draw one device on a diffusion column
# This is the block's stack with a wider gap from each contact to the gate,
# so that the contacts' local interconnect keeps its spacing across a
# gate of the kit's least length.
proc ::layout::sclpf::stack {x y type width length} {
    variable contact_gap
    set cut $::layout::rule::cut
    set end [end_length]
    set half [expr {$width / 2}]
    set bottom [::layout::end_contact $x $width [expr {$y + $::layout::rule::diffusion_end}]]
    set gate_y [expr {$y + $end}]
    set gate [list [expr {$x - $half}] $gate_y [expr {$x + $half}] [expr {$gate_y + $length}]]
    set top_y [expr {$gate_y + $length + $end}]
    set top [::layout::end_contact $x $width [expr {$gate_y + $length + $contact_gap}]]
    set placed [dict create gates [list [list $type $width $length]] \
        pieces [list [list [expr {$x - $half}] $y [expr {$x + $half}] $gate_y] \
            [list [expr {$x - $half}] [expr {$gate_y + $length}] [expr {$x + $half}] $top_y]] \
        rectangles [list $gate] bottom $bottom top $top top_y $top_y]
    ::layout::stack_paint $placed
    return $placed
}

# Give the lanes of a device, as offsets from its column's centre
# The left lane moves out with a diffusion wider than 0.42 um, so that its
# via keeps its met1 spacing from the far contact's pad, and the right lane
# sits on the gate pad or a lane's pitch out, whichever lies further.
proc ::layout::sclpf::lanes {width} {
    variable lane_offset
    variable gate_gap
    set pad [expr {$width / 2 + $gate_gap + $::layout::rule::cut / 2}]
    return [list [expr {-$lane_offset - max(0.0, $width / 2 - 0.21)}] 0.0 \
        [expr {max($lane_offset, $pad)}]]
}

# Give the width a column takes, lanes included
proc ::layout::sclpf::column_width {width} {
    variable column_gap
    lassign [lanes $width] left centre right
    return [expr {$right - $left + $column_gap + 0.32}]
}

# Plan a transistor cell
# columns is a list of {n DEVICE p DEVICE}, either side may be missing, and
# each DEVICE is {kind W L near far gate}: the nets of the contact nearest
# the channel, of the contact nearest the rail and of the gate. VSS and VDD
# tie to their rail in local interconnect. Returns the plan: each column's
# centre and devices, the rows' spans, the track of every net and the
# cell's size.
proc ::layout::sclpf::cell_plan {columns ports} {
    variable track_pitch
    variable channel_margin
    variable well_margin
    variable top_tap_inset
    variable edge
    set cut $::layout::rule::cut
    set end [end_length]

    # Place the columns side by side
    set x $edge
    set centres {}
    foreach column $columns {
        set width 0.0
        foreach side {n p} {
            if {[dict exists $column $side]} {
                set width [expr {max($width, [lindex [dict get $column $side] 1])}]
            }
        }
        lassign [lanes $width] left
        set centre [::layout::snap [expr {$x - $left + 0.16}]]
        lappend centres $centre
        set x [expr {$x + [column_width $width]}]
    }
    set width [::layout::round_up [expr {$x - $::layout::sclpf::column_gap + $edge}] 0.1]

    # Size the rows
    lassign [::layout::tap_span] tap_y1 tap_y2
    set n_bottom [expr {$tap_y2 + $::layout::rule::tap_to_diffusion}]
    set n_top $n_bottom
    set p_height 0.0
    foreach column $columns {
        if {[dict exists $column n]} {
            set n_top [expr {max($n_top, $n_bottom + 2 * $end + [lindex [dict get $column n] 2])}]
        }
        if {[dict exists $column p]} {
            set p_height [expr {max($p_height, 2 * $end + [lindex [dict get $column p] 2])}]
        }
    }

    # Order the tracks
    # Where an nfet lane and a pfet lane of different nets share an x, the
    # nfet's net takes the lower track, so that the lanes never meet.
    set nets {}
    set below {}
    foreach column $columns {
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            lassign [dict get $column $side] kind w l near far gate
            foreach net [list $near $far $gate] {
                if {$net ni {VSS VDD} && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
        if {[dict exists $column n] && [dict exists $column p]} {
            foreach index {3 4 5} {
                set lower [lindex [dict get $column n] $index]
                set upper [lindex [dict get $column p] $index]
                if {$lower ni {VSS VDD} && $upper ni {VSS VDD} && $lower ne $upper} {
                    lappend below [list $lower $upper]
                }
            }
        }
    }
    foreach port $ports {
        if {$port ni $nets && $port ni {VSS VDD}} {
            lappend nets $port
        }
    }
    set order {}
    while {[llength $nets] > 0} {
        set found {}
        foreach net $nets {
            set free 1
            foreach pair $below {
                if {[lindex $pair 1] eq $net && [lindex $pair 0] in $nets} {
                    set free 0
                }
            }
            if {$free} {
                set found $net
                break
            }
        }
        if {$found eq ""} {
            error "the lanes of [join $nets {, }] cross whatever the track order"
        }
        lappend order $found
        set nets [lsearch -all -inline -not -exact $nets $found]
    }

    # Stack the channel and the pfet row above the nfets
    set channel [::layout::snap [expr {$n_top + $channel_margin}]]
    set tracks {}
    set index 0
    foreach net $order {
        dict set tracks $net [::layout::snap [expr {$channel + $index * $track_pitch}]]
        incr index
    }
    set channel_top [expr {$channel + ([llength $order] - 1) * $track_pitch + $::layout::sclpf::track_width}]
    set p_bottom [::layout::snap [expr {max($n_top + $::layout::rule::well_to_ndiffusion + $well_margin,
        $channel_top + $channel_margin)}]]
    set p_top [expr {$p_bottom + $p_height}]
    set height [::layout::round_up [expr {$p_top + $::layout::rule::tap_to_diffusion \
        + $cut + 2 * $::layout::rule::tap_overlap + $top_tap_inset}] 0.1]
    return [dict create columns $columns centres $centres width $width height $height \
        n_bottom $n_bottom p_top $p_top p_bottom $p_bottom well_y [expr {$p_bottom - $well_margin}] \
        tracks $tracks tap [list $tap_y1 $tap_y2]]
}

# Draw one device of a column and its lanes
# The nfet stands on the row's bottom and the pfet hangs from its top, so
# the near contact faces the channel. Gives the lanes as {x y net} with y
# where the lane starts.
proc ::layout::sclpf::device {plan centre side device} {
    set cut $::layout::rule::cut
    lassign $device kind width length near far gate
    set type [layer $kind]
    set end [end_length]
    if {$side eq "n"} {
        set bottom [dict get $plan n_bottom]
    } else {
        set bottom [expr {[dict get $plan p_top] - 2 * $end - $length}]
    }
    set placed [stack $centre $bottom $type $width $length]
    set contacts [list [dict get $placed bottom] [dict get $placed top]]
    if {$side eq "p"} {
        set contacts [lreverse $contacts]
    }
    lassign $contacts far_contact near_contact
    lassign [lanes $width] left_lane centre_lane right_lane
    set lanes {}

    # Bring the near contact up to its lane over the column
    lassign $near_contact x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    ::layout::rect mcon $x1 $y1 $x2 $y2
    ::layout::rect metal1 [expr {$x1 - $::layout::rule::mcon_enclosure}] [expr {$y1 - 0.06}] \
        [expr {$x2 + $::layout::rule::mcon_enclosure}] [expr {$y2 + 0.06}]
    lappend lanes [via_lane [expr {$centre + $centre_lane}] $middle $near]

    # Tie the far contact to its rail, or bring it to the left lane
    lassign $far_contact x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    if {$far in {VSS VDD}} {
        set tap [dict get $plan [expr {$side eq "n" ? "tap_contact" : "top_tap_contact"}]]
        if {$side eq "n"} {
            ::layout::rect locali $x1 [lindex $tap 1] $x2 $y2
        } else {
            ::layout::rect locali $x1 $y1 $x2 [lindex $tap 3]
        }
    } else {
        set lane_x [expr {$centre + $left_lane}]
        ::layout::rect mcon $x1 $y1 $x2 $y2
        ::layout::rect metal1 [expr {$lane_x - 0.16}] [expr {$middle - 0.16}] \
            [expr {$x2 + $::layout::rule::mcon_enclosure}] [expr {$middle + 0.16}]
        ::layout::rect metal1 [expr {$x1 - $::layout::rule::mcon_enclosure}] [expr {$y1 - 0.06}] \
            [expr {$x2 + $::layout::rule::mcon_enclosure}] [expr {$y2 + 0.06}]
        lappend lanes [via_lane $lane_x $middle $far]
    }

    # Bring the gate to the right lane
    set gate_rect [lindex [dict get $placed rectangles] 0]
    lassign [::layout::gate_contact $gate_rect right $::layout::sclpf::gate_gap 1] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    set lane_x [expr {$centre + $right_lane}]
    set pad_x1 [expr {$x1 + $::layout::rule::local_overlap - $::layout::rule::mcon_enclosure}]
    ::layout::rect metal1 $pad_x1 [expr {$middle - 0.16}] [expr {max($lane_x + 0.16, $x2)}] \
        [expr {$middle + 0.16}]
    lappend lanes [via_lane $lane_x $middle $gate]
    return $lanes
}

# Drop a via1 centred at x, y, with its met1 and met2 pads
proc ::layout::sclpf::via_lane {x y net} {
    set half [expr {$::layout::rule::via1 / 2}]
    ::layout::via1 [expr {$x - $half}] [expr {$y - $half}]
    return [list $x $y $net]
}

# Draw a transistor cell from its plan
# The lanes run on met2 from each terminal to its net's track, where a via2
# joins them. Each track spans its lanes, or the whole cell for a net in
# wide. Gives the tracks' spans as {net x1 x2 y}.
proc ::layout::sclpf::cell_draw {plan {wide {}}} {
    variable track_width
    set width [dict get $plan width]
    set height [dict get $plan height]
    set cut $::layout::rule::cut
    set rail $::layout::plan::rail

    # Draw the bottom tap and VSS rail
    lassign [dict get $plan tap] tap_y1 tap_y2
    set contact [::layout::tap psd $::layout::sclpf::edge $tap_y1 \
        [expr {$width - $::layout::sclpf::edge}] $tap_y2]
    dict set plan tap_contact $contact
    ::layout::rail 0 $rail

    # Draw the top tap, VDD rail and n-well
    set top_y2 [expr {$height - $::layout::sclpf::top_tap_inset}]
    set top_y1 [expr {$top_y2 - $cut - 2 * $::layout::rule::tap_overlap}]
    set contact [::layout::tap nsd $::layout::sclpf::edge $top_y1 \
        [expr {$width - $::layout::sclpf::edge}] $top_y2]
    dict set plan top_tap_contact $contact
    set middle [expr {($top_y1 + $top_y2) / 2}]
    ::layout::rail [expr {$middle - $rail / 2}] [expr {$middle + $rail / 2}]
    ::layout::rect nwell 0 [dict get $plan well_y] $width $height

    # Draw the devices
    set lanes {}
    foreach column [dict get $plan columns] centre [dict get $plan centres] {
        foreach side {n p} {
            if {[dict exists $column $side]} {
                foreach lane [device $plan $centre $side [dict get $column $side]] {
                    lappend lanes $lane
                }
            }
        }
    }

    # Run each lane to its track
    set spans {}
    foreach lane $lanes {
        lassign $lane x y net
        set track [dict get $plan tracks $net]
        set centre [expr {$track + $track_width / 2}]
        set via_x [expr {$x - $::layout::rule::via2 / 2}]
        ::layout::rect metal2 [expr {$x - 0.16}] [expr {min($y, $centre)}] [expr {$x + 0.16}] \
            [expr {max($y, $centre)}]
        ::layout::via2 $via_x [expr {$centre - $::layout::rule::via2 / 2}]
        ::layout::rect metal2 [expr {$x - 0.16}] [expr {$centre - $::layout::rule::via2 / 2}] \
            [expr {$x + 0.16}] [expr {$centre + $::layout::rule::via2 / 2}]
        dict lappend spans $net $x
    }

    # Draw the tracks
    set result {}
    dict for {net track} [dict get $plan tracks] {
        if {$net in $wide} {
            set x1 0
            set x2 $width
        } elseif {[dict exists $spans $net]} {
            set xs [dict get $spans $net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set short [expr {$::layout::sclpf::track_least - ($x2 - $x1)}]
            if {$short > 0} {
                set x1 [expr {$x1 - $short / 2}]
                set x2 [expr {$x2 + $short / 2}]
            }
        } else {
            continue
        }
        ::layout::rect metal3 $x1 $track $x2 [expr {$track + $track_width}]
        lappend result [list $net $x1 $x2 $track]
    }
    return $result
}

# Run a met4 riser from a track to the top or bottom edge
# The via3 sits on the track at x, and the riser ends on the cell's edge.
# Gives the riser's rectangle.
proc ::layout::sclpf::riser {x track edge_y} {
    variable track_width
    set via $::layout::rule::via3
    set centre [expr {$track + $track_width / 2}]
    ::layout::via3 [expr {$x - $via / 2}] [expr {$centre - $via / 2}]
    set half 0.2
    set y1 [expr {min($edge_y, $centre - $via / 2)}]
    set y2 [expr {max($edge_y, $centre + $via / 2)}]
    ::layout::rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
}
