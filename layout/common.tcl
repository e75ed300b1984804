# rs_idac8 layout helpers

namespace eval ::layout {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
    variable cell_width 0.0
    variable cell_height 0.0
    variable cell_name {}
    variable ports {}
    variable sizes {}
}

# Load the block parameters
lappend auto_path $::layout::root
package require rsdac
set ::layout::params [::rsdac::params::block]

# Set the kit rules the generators draw to, in um
# Magic draws each contact at its cut size and via1 and via2 with their
# smaller enclosure included, so the values follow Magic's rule deck. The
# gate gap and the contact to gate space keep a little over the rule.
namespace eval ::layout::rule {
    variable grid 0.005
    variable cut 0.17
    variable diffusion_end 0.06
    variable contact_to_gate 0.06
    variable gate_gap 0.30
    variable poly_overhang 0.13
    variable poly_space 0.21
    variable poly_contact_gap 0.19
    variable poly_pad_x 0.08
    variable poly_pad_y 0.05
    variable local_overlap 0.08
    variable tap_overlap 0.12
    variable implant_overlap 0.125
    variable tap_to_diffusion 0.27
    variable mcon_overlap 0.06
    variable mcon_enclosure 0.03
    variable metal1_space 0.14
    variable via1 0.26
    variable via1_pitch 0.32
    variable via1_overlap 0.03
    variable via2 0.28
    variable via2_pitch 0.40
    variable via2_overlap 0.045
    variable via3 0.32
    variable via3_pitch 0.40
    variable metal4_overlap 0.065
    variable metal3_overlap 0.025
    variable metal3_edge 0.15
    variable well_overlap 0.18
    variable well_to_ndiffusion 0.34
}

# Set the array floor plan
# The SEL band holds 15 met2 tracks at a 0.34 um pitch. The 0.28 um met2
# pitch would leave no room for the via1 pad where a cell taps its track, so
# the band is 5.1 um rather than 4.2 um. The unit keeps
# at least the target footprint so that the array pitch stays round, and
# grows in 0.1 um steps if its devices need more.
namespace eval ::layout::plan {
    variable unit_width 5.0
    variable unit_height 10.0
    variable step 0.1
    variable rail 0.48
    variable band 5.1
    variable band_clearance 0.28
    variable side_margin 0.5
    variable top_margin 0.3
    variable vbn_gap 0.40
    variable select_gap 0.28
    variable via_gap 0.1
    variable column_width 0.40
    variable stub_width 0.34
    variable stub_overhang 0.05
}

# Read one parameter
proc ::layout::param {name} {
    variable params
    return [dict get $params $name]
}

# Snap a length to the manufacturing grid
proc ::layout::snap {value} {
    set step $rule::grid
    return [format %.3f [expr {round($value / $step) * $step}]]
}

# Round a length up to a whole number of steps
# Snap first, so that a length already on a step stays there.
proc ::layout::round_up {value step} {
    set value [snap $value]
    return [snap [expr {ceil(round($value / $step * 1000.0) / 1000.0) * $step}]]
}

# Paint one rectangle, corners in um
# 'box values' sets the box quietly, where plain 'box' prints it each time.
proc ::layout::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Start an empty cell with a fixed footprint
proc ::layout::new_cell {name width height} {
    variable cell_width
    variable cell_height
    variable cell_name
    variable sizes
    set cell_width $width
    set cell_height $height
    set cell_name $name
    dict set sizes $name [list $width $height]
    cellname create $name
    load $name

    # Give the abutment box in um
    # Magic reads bare numbers for this property in lambda, which is two
    # internal units on this kit, so 'box values' numbers would double it.
    property FIXED_BBOX "0um 0um [snap $width]um [snap $height]um"
}

# Label a port on metal
# The index gives the port order of the schematic, and the use and class
# go into the LEF. The label's layer and rectangle are kept, so that a cell
# above can wire to the port.
proc ::layout::label_port {name index layer x1 y1 x2 y2 {use signal} {class inout}} {
    variable cell_name
    variable ports
    dict set ports $cell_name $name [list $layer $x1 $y1 $x2 $y2]
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Draw a met1 rail across the cell
proc ::layout::rail {y1 y2} {
    variable cell_width
    rect metal1 0 $y1 $cell_width $y2
}

# Draw a met3 column through the cell
proc ::layout::column {x1 x2} {
    variable cell_height
    rect metal3 $x1 0 $x2 $cell_height
}

# Name the diffusion and contact of a gate type
proc ::layout::diffusion_of {gate} {
    switch -- $gate {
        nfet - nfetlvt { return {ndiff ndc} }
        pfet - pfetlvt { return {pdiff pdc} }
        default { error "no diffusion known for gate type $gate" }
    }
}

# Place devices in series on one vertical diffusion column
# Each gate is {type width length}. The column is centred on x; y is the
# bottom of the diffusion. Nothing is painted; the result gives the diffusion
# pieces, the gate rectangles and the contact at each end.
proc ::layout::stack_place {x y gates} {
    set end_length [expr {$rule::diffusion_end + $rule::cut + $rule::contact_to_gate}]
    set pieces {}
    set rectangles {}

    # Place the bottom contact
    set width [lindex $gates 0 1]
    set bottom_contact [end_contact $x $width [expr {$y + $rule::diffusion_end}]]
    lappend pieces [list [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$y + $end_length}]]
    set y [expr {$y + $end_length}]

    # Place the gates and the diffusion between them
    set count [llength $gates]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $gates $index] type width length
        lappend rectangles [list [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$y + $length}]]
        set y [expr {$y + $length}]
        if {$index == $count - 1} {
            break
        }
        set next [lindex $gates [expr {$index + 1}] 1]
        lappend pieces [list [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$y + $rule::gate_gap}]]
        set y [expr {$y + $rule::gate_gap}]
        if {$next != $width} {
            lappend pieces [list [expr {$x - $next / 2}] $y [expr {$x + $next / 2}] [expr {$y + $rule::gate_gap}]]
            set y [expr {$y + $rule::gate_gap}]
        }
    }

    # Place the top contact
    set top_contact [end_contact $x $width [expr {$y + $rule::contact_to_gate}]]
    lappend pieces [list [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] [expr {$y + $end_length}]]
    set y [expr {$y + $end_length}]

    return [dict create gates $gates pieces $pieces rectangles $rectangles \
        bottom $bottom_contact top $top_contact top_y $y]
}

# Place a row of diffusion contacts across a column
proc ::layout::end_contact {x width y} {
    set half [expr {$width / 2 - $rule::diffusion_end}]
    return [list [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $rule::cut}]]
}

# Paint a placed column
# Local interconnect covers each end contact and reaches past it along the
# column, so that a neighbour beside the column keeps its spacing.
proc ::layout::stack_paint {placed} {
    set gates [dict get $placed gates]
    lassign [diffusion_of [lindex $gates 0 0]] diffusion contact

    # Paint the diffusion
    foreach piece [dict get $placed pieces] {
        rect $diffusion {*}$piece
    }

    # Paint the gates over poly
    foreach gate $gates rectangle [dict get $placed rectangles] {
        lassign $rectangle x1 y1 x2 y2
        rect poly [expr {$x1 - $rule::poly_overhang}] $y1 [expr {$x2 + $rule::poly_overhang}] $y2
        rect [lindex $gate 0] {*}$rectangle
    }

    # Paint the end contacts
    foreach side {bottom top} {
        lassign [dict get $placed $side] x1 y1 x2 y2
        rect locali $x1 [expr {$y1 - $rule::local_overlap}] $x2 [expr {$y2 + $rule::local_overlap}]
        rect $contact $x1 $y1 $x2 $y2
    }
}

# Draw devices in series on one diffusion column
proc ::layout::stack {x y gates} {
    set placed [stack_place $x $y $gates]
    stack_paint $placed
    return $placed
}

# Draw a poly contact with its pad and local interconnect
# x and y are the cut's lower left corner. With mcon set, an mcon stacks on
# the cut for a met1 rail above. Returns the local interconnect pad.
proc ::layout::poly_contact {x y mcon} {
    set cut $rule::cut
    set pad [list [expr {$x - $rule::poly_pad_x}] [expr {$y - $rule::poly_pad_y}] \
        [expr {$x + $cut + $rule::poly_pad_x}] [expr {$y + $cut + $rule::poly_pad_y}]]
    set local [list [expr {$x - $rule::local_overlap}] $y [expr {$x + $cut + $rule::local_overlap}] [expr {$y + $cut}]]
    rect poly {*}$pad
    rect locali {*}$local
    rect pc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    if {$mcon} {
        rect mcon $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    }
    return $local
}

# Connect a gate to a poly contact beside its diffusion
# The contact sits gap um from the gate's edge, centred on the gate.
proc ::layout::gate_contact {rectangle side gap mcon} {
    lassign $rectangle x1 y1 x2 y2
    set cut $rule::cut
    set y [expr {($y1 + $y2 - $cut) / 2}]

    # Run poly out to the pad
    if {$side eq "right"} {
        set x [expr {$x2 + $gap}]
        rect poly $x2 $y1 [expr {$x + $cut + $rule::poly_pad_x}] $y2
    } else {
        set x [expr {$x1 - $gap - $cut}]
        rect poly [expr {$x - $rule::poly_pad_x}] $y1 $x1 $y2
    }
    return [poly_contact $x $y $mcon]
}

# Give the size of a via that holds a number of cuts in a line
# Magic cuts a contact into as many squares as fit, so the contact grows by
# one cut pitch for each cut beyond the first.
proc ::layout::via_length {size pitch count} {
    return [expr {$size + ($count - 1) * $pitch}]
}

# Draw a via1 with its met1 and met2 pads
# x and y are the lower left corner of the first cut's contact. Columns and
# rows give the cuts across and up.
proc ::layout::via1 {x y {columns 1} {rows 1}} {
    set width [via_length $rule::via1 $rule::via1_pitch $columns]
    set height [via_length $rule::via1 $rule::via1_pitch $rows]
    set pad [list [expr {$x - $rule::via1_overlap}] $y [expr {$x + $width + $rule::via1_overlap}] [expr {$y + $height}]]
    rect metal1 {*}$pad
    rect metal2 {*}$pad
    rect via1 $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Draw a via2 with its met2 and met3 pads
proc ::layout::via2 {x y {columns 1} {rows 1}} {
    set width [via_length $rule::via2 $rule::via2_pitch $columns]
    set height [via_length $rule::via2 $rule::via2_pitch $rows]
    set over $rule::metal3_overlap
    rect metal2 [expr {$x - $rule::via2_overlap}] $y [expr {$x + $width + $rule::via2_overlap}] [expr {$y + $height}]
    rect metal3 [expr {$x - $over}] [expr {$y - $over}] [expr {$x + $width + $over}] [expr {$y + $height + $over}]
    rect via2 $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Draw a via3 with its met3 and met4 pads
proc ::layout::via3 {x y {columns 1} {rows 1}} {
    set width [via_length $rule::via3 $rule::via3_pitch $columns]
    set height [via_length $rule::via3 $rule::via3_pitch $rows]
    set over $rule::metal4_overlap
    rect metal3 [expr {$x - $over}] [expr {$y - $over}] [expr {$x + $width + $over}] [expr {$y + $height + $over}]
    rect metal4 [expr {$x - $over}] [expr {$y - $over}] [expr {$x + $width + $over}] [expr {$y + $height + $over}]
    rect via3 $x $y [expr {$x + $width}] [expr {$y + $height}]
}

# Place the substrate tap row at the bottom of a cell
# Keep its p+ implant inside the cell, so that rows abut on the boundary.
proc ::layout::tap_span {} {
    set y1 $rule::implant_overlap
    return [list $y1 [expr {$y1 + $rule::cut + 2 * $rule::tap_overlap}]]
}

# Draw a tap strip with contacts up to met1
# The diffusion is psd for the substrate or nsd for an n-well. Returns the
# contact row.
proc ::layout::tap {diffusion x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set inset $rule::tap_overlap
    rect $diffusion $x1 $y1 $x2 $y2
    set contacts [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    lassign $contacts cx1 cy1 cx2 cy2
    rect locali [expr {$cx1 - $rule::local_overlap}] $cy1 [expr {$cx2 + $rule::local_overlap}] $cy2
    rect $contact {*}$contacts
    rect mcon {*}$contacts
    return $contacts
}

# Work out the array floor plan from the unit's devices
# The unit is one diffusion column, M1 at the bottom and M3 at the top, with
# VBN over M1's gate and VBC over M2's gate. Gate contacts sit right of the
# column, IOUT's vias left of M3's drain. rs_ref takes the same rails and
# band, so both cells read this plan.
proc ::layout::array_plan {} {
    set rail $plan::rail
    set cut $rule::cut

    # Size the unit devices
    set gates [list \
        [list nfetlvt [param unit_m1_w] [param unit_m1_l]] \
        [list nfetlvt [param unit_m2_w] [param unit_m2_l]] \
        [list nfetlvt [param unit_m3_w] [param unit_m3_l]]]
    lassign [lmap gate $gates {lindex $gate 1}] m1_w m2_w m3_w
    set gaps [list $plan::vbn_gap $rule::poly_contact_gap $plan::select_gap]

    # Measure IOUT's vias left of the column's centre
    # The mcon stacks on M3's drain contact, via1 and via2 step left of it.
    set via1_offset [expr {$cut / 2 + $plan::via_gap + $rule::via1}]
    set via2_offset [expr {$via1_offset + $plan::via_gap + $rule::via2}]
    set column_offset [expr {$via2_offset - ($rule::via2 - $plan::column_width) / 2}]

    # Measure the gate contacts and the SEL stub right of the centre
    set right_extent 0.0
    foreach gate $gates gap $gaps {
        set extent [expr {[lindex $gate 1] / 2 + $gap + $cut + $rule::poly_pad_x}]
        set right_extent [tcl::mathfunc::max $right_extent $extent]
    }
    set stub_offset [expr {$m3_w / 2 + $plan::select_gap + ($cut - $plan::stub_width) / 2}]
    set right_extent [tcl::mathfunc::max $right_extent [expr {$stub_offset + $plan::stub_width}]]

    # Centre the column
    set left_extent [tcl::mathfunc::max [expr {$m2_w / 2 + $plan::side_margin}] \
        [expr {$column_offset + $rule::metal3_edge}]]
    set centre [snap $left_extent]
    set width [tcl::mathfunc::max $plan::unit_width \
        [round_up [expr {$centre + $right_extent + $plan::side_margin}] $plan::step]]

    # Place the tap under VSS and the column above it
    lassign [tap_span] tap_y1 tap_y2
    set tap [list $plan::side_margin $tap_y1 [expr {$width - $plan::side_margin}] $tap_y2]
    set bottom [expr {$tap_y2 + $rule::tap_to_diffusion}]
    set placed [stack_place $centre $bottom $gates]
    lassign [dict get $placed rectangles] m1 m2 m3

    # Centre VBN on M1 and VBC on M2
    set vbn_y [expr {([lindex $m1 1] + [lindex $m1 3] - $rail) / 2}]
    set vbc_y [expr {([lindex $m2 1] + [lindex $m2 3] - $rail) / 2}]
    if {$vbc_y - ($vbn_y + $rail) < $rule::metal1_space} {
        error "VBN and VBC rails overlap: M1 and M2 gates are too close"
    }

    # Centre IOUT's met2 on M3's drain contact
    lassign [dict get $placed top] drain_x1 drain_y1 drain_x2 drain_y2
    set metal2_y1 [expr {($drain_y1 + $drain_y2 - $rule::via2) / 2}]
    set metal2_y2 [expr {$metal2_y1 + $rule::via2}]

    # Put the SEL band above IOUT's met2
    set band_y1 [round_up [expr {$metal2_y2 + $plan::band_clearance}] $plan::step]
    set band_y2 [expr {$band_y1 + $plan::band}]
    set height [tcl::mathfunc::max $plan::unit_height \
        [round_up [expr {$band_y2 + $plan::top_margin}] $plan::step]]

    set column_x1 [expr {$centre - $column_offset}]
    return [dict create width $width height $height gates $gates gaps $gaps \
        placed $placed tap $tap vss [list 0 $rail] \
        vbn [list $vbn_y [expr {$vbn_y + $rail}]] \
        vbc [list $vbc_y [expr {$vbc_y + $rail}]] \
        band [list $band_y1 $band_y2] metal2 [list $metal2_y1 $metal2_y2] \
        via1_x [expr {$centre - $via1_offset}] via2_x [expr {$centre - $via2_offset}] \
        column [list $column_x1 [expr {$column_x1 + $plan::column_width}]] \
        stub [list [expr {$centre + $stub_offset}] [expr {$centre + $stub_offset + $plan::stub_width}]]]
}

# Label a met1 rail as a port
proc ::layout::rail_port {name index span {use signal}} {
    variable cell_width
    lassign $span y1 y2
    label_port $name $index metal1 0 $y1 $cell_width $y2 $use
}
