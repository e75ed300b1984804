# rs_sclpf cell generators

source [file join [file dirname [file normalize [info script]]] sclpf_common.tcl]

# Draw the unit capacitor
# The capm plate sits on its met3 bottom plate, which encloses it by the
# kit's 0.14 um, and a via3 cut through the capm contact takes the top plate
# to a met4 pad large enough for the met4 area rule.
namespace eval ::layout::sclpf::unit {
    variable enclosure 0.14
    variable contact 0.32
    variable pad 0.6
}
proc ::layout::sclpf::rs_cap_unit {} {
    set enclosure $unit::enclosure
    set side [param unit_w]
    set length [param unit_l]
    set width [expr {$side + 2 * $enclosure}]
    set height [expr {$length + 2 * $enclosure}]
    ::layout::new_cell rs_cap_unit $width $height

    # Draw the plates
    ::layout::rect metal3 0 0 $width $height
    ::layout::rect mimcap $enclosure $enclosure [expr {$enclosure + $side}] [expr {$enclosure + $length}]

    # Take the top plate to met4
    set x [expr {$width / 2}]
    set y [expr {$height / 2}]
    set half [expr {$unit::contact / 2}]
    ::layout::rect mimcc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$unit::pad / 2}]
    ::layout::rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]

    # Label the plates
    ::layout::label_port TOP 1 metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] \
        [expr {$y + $half}]
    ::layout::label_port BOT 2 metal3 0 0 $width $enclosure
}

# List a switch's columns
# The transmission gate's nfet and pfet share a column, A on their far
# contacts and B on their near ones, and the inverter that drives the
# pfet's gate takes the second column.
proc ::layout::sclpf::switch_columns {kind} {
    set gate [list [list nfet_01v8_lvt [param ${kind}_n_w] [param ${kind}_n_l] B A EN] \
        [list pfet_01v8 [param ${kind}_p_w] [param ${kind}_p_l] B A ENB]]
    set inverter [list [list nfet_01v8 [param inverter_n_w] [param inverter_n_l] ENB VSS EN] \
        [list pfet_01v8 [param inverter_p_w] [param inverter_p_l] ENB VDD EN]]
    return [list [dict create n [lindex $gate 0] p [lindex $gate 1]] \
        [dict create n [lindex $inverter 0] p [lindex $inverter 1]]]
}

# Draw a switch
# A's track spans the cell, so that switches side by side share it. B rises
# on met4 to the top edge and EN falls on met4 to the bottom edge.
proc ::layout::sclpf::switch_cell {name kind} {
    set plan [cell_plan [switch_columns $kind] {A B EN ENB}]
    set width [dict get $plan width]
    set height [dict get $plan height]
    ::layout::new_cell $name $width $height
    set tracks [cell_draw $plan A]
    label_ports $tracks {A 1 B 2 EN 3} $width $height {B top EN bottom}
    lassign [rail_span $height] vdd_y1 vdd_y2
    ::layout::label_port VDD 4 metal1 0 $vdd_y1 $width $vdd_y2 power
    ::layout::rail_port VSS 5 [list 0 $::layout::plan::rail] ground
}
proc ::layout::sclpf::rs_trim_switch {} {
    switch_cell rs_trim_switch trim
}
proc ::layout::sclpf::rs_phase_switch {} {
    switch_cell rs_phase_switch phase
}

# Give the VDD rail's span from the cell's height
proc ::layout::sclpf::rail_span {height} {
    set cut $::layout::rule::cut
    set top [expr {$height - $::layout::sclpf::top_tap_inset}]
    set middle [expr {$top - $cut / 2 - $::layout::rule::tap_overlap}]
    set half [expr {$::layout::plan::rail / 2}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

# Find a riser's place on a track
# The place nearest the track's middle that keeps a met4 pitch from every
# riser already placed.
proc ::layout::sclpf::free_x {x1 x2 taken} {
    set middle [expr {($x1 + $x2) / 2}]
    set reach [expr {($x2 - $x1) / 2 - 0.3}]
    for {set step 0.0} {$step <= $reach} {set step [expr {$step + 0.1}]} {
        foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
            set clear 1
            foreach other $taken {
                if {abs($other - $x) < 0.8} {
                    set clear 0
                }
            }
            if {$clear} {
                return [::layout::snap $x]
            }
        }
    }
    error "no room for a riser on the track from $x1 to $x2 um"
}

# Label the ports that the tracks carry
# A net in edges rises to the top edge or falls to the bottom edge on a
# met4 riser from the middle of its track, and its label sits on the
# riser's end. Any other net's label sits on its track. The risers are
# kept for the top cell.
proc ::layout::sclpf::label_ports {tracks order width height edges} {
    variable risers
    variable track_spans
    set taken {}
    foreach span $tracks {
        lassign $span net x1 x2 y
        if {![dict exists $order $net]} {
            continue
        }
        set index [dict get $order $net]
        set class [expr {$net eq "A" || $net eq "B" ? "inout" : "input"}]
        if {$net in {PHI1 PHI2}} {
            set class output
        }
        if {[dict exists $edges $net]} {
            set x [free_x $x1 $x2 $taken]
            lappend taken $x
            set edge [expr {[dict get $edges $net] eq "top" ? $height : 0}]
            lassign [riser $x $y $edge] rx1 ry1 rx2 ry2
            set pin 0.5
            if {$edge == 0} {
                ::layout::label_port $net $index metal4 $rx1 0 $rx2 $pin signal $class
            } else {
                ::layout::label_port $net $index metal4 $rx1 [expr {$height - $pin}] $rx2 $height \
                    signal $class
            }
            dict set risers $::layout::cell_name $net [list $rx1 $rx2]
        } else {
            set y2 [expr {$y + $::layout::sclpf::track_width}]
            ::layout::label_port $net $index metal3 $x1 $y $x2 $y2 signal $class
            dict set track_spans $::layout::cell_name $net [list $y $y2]
        }
    }
}

# List the clock generator's columns
# The CLK inverter comes first. Each phase then takes its NOR gate, whose
# pfets stand in series in two columns, its delay stages and its two
# driving inverters. An odd stage has the long nfet and an even stage the
# long pfet, as the netlist writer gives them.
proc ::layout::sclpf::clock_columns {} {
    set n [list nfet_01v8 [param inverter_n_w] [param inverter_n_l]]
    set p [list pfet_01v8 [param inverter_p_w] [param inverter_p_l]]
    set n_long [list nfet_01v8 [param clock_delay_n_w] [param clock_delay_n_l]]
    set p_long [list pfet_01v8 [param clock_delay_p_w] [param clock_delay_p_l]]
    set columns [list [dict create n [concat $n clock_bar VSS CLK] p [concat $p clock_bar VDD CLK]]]
    foreach phase {1 2} input {clock_bar CLK} other {PHI2 PHI1} {
        set gate nor$phase
        lappend columns \
            [dict create n [concat $n $gate VSS $input] p [concat $p series$phase VDD $input]] \
            [dict create n [concat $n $gate VSS $other] p [concat $p $gate series$phase $other]]
        set node $gate
        for {set stage 1} {$stage <= int([param clock_stages])} {incr stage} {
            set out delay${phase}_$stage
            if {$stage % 2} {
                lappend columns [dict create n [concat $n_long $out VSS $node] p [concat $p $out VDD $node]]
            } else {
                lappend columns [dict create n [concat $n $out VSS $node] p [concat $p_long $out VDD $node]]
            }
            set node $out
        }
        lappend columns \
            [dict create n [concat $n drive$phase VSS $node] p [concat $p drive$phase VDD $node]] \
            [dict create n [concat $n PHI$phase VSS drive$phase] p [concat $p PHI$phase VDD drive$phase]]
    }
    return $columns
}

# Draw the clock generator
# CLK, PHI1 and PHI2 reach the bottom edge on met4 risers.
proc ::layout::sclpf::rs_sclpf_clock {} {
    set plan [cell_plan [clock_columns] {CLK PHI1 PHI2}]
    set width [dict get $plan width]
    set height [dict get $plan height]
    ::layout::new_cell rs_sclpf_clock $width $height
    set tracks [cell_draw $plan]
    label_ports $tracks {CLK 1 PHI1 2 PHI2 3} $width $height {CLK bottom PHI1 bottom PHI2 bottom}
    lassign [rail_span $height] vdd_y1 vdd_y2
    ::layout::label_port VDD 4 metal1 0 $vdd_y1 $width $vdd_y2 power
    ::layout::rail_port VSS 5 [list 0 $::layout::plan::rail] ground
}
