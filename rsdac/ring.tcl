# Guard-ring geometry

namespace eval ::rsdac::ring {
    # Set the layers of a flattened sky130A Magic layout
    # The p+ tap is the ring's material. Every other diffusion, gate and
    # well must lie inside the ring.
    variable tap_layers {psubdiff psubdiffcont}
    variable device_pattern {^(nwell|.*mos.*|.*diff.*|.*fet.*)$}

    # Set the length of one Magic unit in um
    # sky130A's lambda is 0.01 um, and a .mag with magscale 1 2 counts half
    # lambdas, so the units stay on the 0.005 um grid.
    variable lambda 0.01
}

# Read the rectangles of a Magic .mag file
# Gives a dict from layer to a list of rectangles in Magic units, and the
# length of a unit in um under the key unit.
proc ::rsdac::ring::read_mag {path} {
    variable lambda
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "layout file $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        ::rsdac::refuse "$path is not a Magic layout: its first line is '[lindex $lines 0]'"
    }
    set result [dict create unit {}]
    set layer {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^tech (\S+)$} $line -> tech] && $tech ne "sky130A"} {
            ::rsdac::refuse "$path is drawn for $tech, and the check knows only sky130A"
        }
        if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            dict set result unit [expr {$lambda * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[string match "rect *" $line]} {
            if {[scan $line "rect %d %d %d %d%n" x1 y1 x2 y2 end] != 5 \
                    || $end != [string length $line] || $x2 <= $x1 || $y2 <= $y1} {
                ::rsdac::refuse "$path line $number: cannot read '$line'"
            }
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    if {[dict get $result unit] eq ""} {
        dict set result unit $lambda
    }
    return $result
}

# Merge rectangles into horizontal strips
# Gives a list of bands {y1 y2 intervals}, bottom first, where intervals is
# a flat list of x1 x2 pairs covered in that band. Bands with equal
# intervals that meet are joined.
proc ::rsdac::ring::strips {rects} {
    set edges {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend edges $y1 $y2
    }
    set edges [lsort -integer -unique $edges]
    set sorted [lsort -integer -index 1 $rects]
    set active {}
    set next 0
    set count [llength $sorted]
    set bands {}
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set y1 [lindex $edges $index]
        set y2 [lindex $edges [expr {$index + 1}]]

        # Keep the rectangles that span this band
        while {$next < $count && [lindex $sorted $next 1] <= $y1} {
            lappend active [lindex $sorted $next]
            incr next
        }
        set active [lmap rect $active {expr {[lindex $rect 3] > $y1 ? $rect : [continue]}}]

        # Join their x intervals
        set intervals {}
        foreach rect [lsort -integer -index 0 $active] {
            lassign $rect x1 - x2
            if {[llength $intervals] > 0 && $x1 <= [lindex $intervals end]} {
                lset intervals end [expr {max([lindex $intervals end], $x2)}]
            } else {
                lappend intervals $x1 $x2
            }
        }
        if {[llength $intervals] == 0} {
            continue
        }
        if {[llength $bands] > 0 && [lindex $bands end 1] == $y1 && [lindex $bands end 2] eq $intervals} {
            lset bands end 1 $y2
        } else {
            lappend bands [list $y1 $y2 $intervals]
        }
    }
    return $bands
}

# Split strips into connected pieces
# Two intervals connect when they overlap or touch, corners included, so
# that a ring whose segments meet only at a point counts as one piece, and
# the closure test then finds the point open. Gives a list of pieces, each a
# list of rectangles.
proc ::rsdac::ring::pieces {bands} {
    set rects {}
    foreach band $bands {
        lassign $band y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }

    # Join touching rectangles of neighbouring bands
    # Intervals of one band never touch, since strips joins those.
    set parent {}
    for {set index 0} {$index < [llength $rects]} {incr index} {
        lappend parent $index
    }
    set previous {}
    set current {}
    set band_y1 {}
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 ne $band_y1} {
            set previous $current
            set current {}
            set band_y1 $y1
        }
        foreach other $previous {
            lassign [lindex $rects $other] ox1 - ox2 oy2
            if {$oy2 == $y1 && $ox1 <= $x2 && $x1 <= $ox2} {
                set parent [join_sets $parent $index $other]
            }
        }
        lappend current $index
        incr index
    }

    # Collect the sets
    set groups {}
    for {set index 0} {$index < [llength $rects]} {incr index} {
        dict lappend groups [find_set $parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

# Find a set's root
proc ::rsdac::ring::find_set {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Join two sets
proc ::rsdac::ring::join_sets {parent first second} {
    set first [find_set $parent $first]
    set second [find_set $parent $second]
    if {$first != $second} {
        lset parent [expr {max($first, $second)}] [expr {min($first, $second)}]
    }
    return $parent
}

# Give the bounding box of rectangles
proc ::rsdac::ring::bounds {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Lay a piece on a grid of its own edges
# Gives the sorted x and y edges, one more on each side, and the set of
# covered cells as a dict keyed by column,row.
proc ::rsdac::ring::grid {rects} {
    lassign [bounds $rects] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set covered {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }
    return [list $xs $ys $covered]
}

# Flood the free cells from outside the ring
# Free cells connect across corners too, so that two segments meeting only
# at a point leave a way through. Gives the reached cells with the cell that
# each was reached from.
proc ::rsdac::ring::flood {xs ys covered} {
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set from [dict create 0,0 {}]
    set queue [list {0 0}]
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[dict exists $from $ni,$nj] || [dict exists $covered $ni,$nj]} {
                continue
            }
            dict set from $ni,$nj [list $i $j]
            lappend queue [list $ni $nj]
        }
    }
    return $from
}

# Find the cell that holds a point
proc ::rsdac::ring::cell_of {xs ys x y} {
    return [list [lsearch -integer -sorted -bisect $xs $x] [lsearch -integer -sorted -bisect $ys $y]]
}

# Find where a way out crosses the ring
# Walks from an inner cell back along the flood to the outside. A diagonal
# step between two covered cells is a corner where two segments only meet
# at a point, and gives that point. Otherwise the gap is where the way
# leaves the ring's bounding box, and gives the middle of that opening, or
# its corner where the way can only leave across one.
proc ::rsdac::ring::gap_on_way {xs ys covered from start} {
    set last_column [expr {[llength $xs] - 2}]
    set last_row [expr {[llength $ys] - 2}]
    set cell $start
    while {[set next [dict get $from [join $cell ,]]] ne ""} {
        lassign $cell i j
        lassign $next ni nj
        if {$ni != $i && $nj != $j && [dict exists $covered $ni,$j] && [dict exists $covered $i,$nj]} {
            return [list [lindex $xs [expr {max($i, $ni)}]] [lindex $ys [expr {max($j, $nj)}]]]
        }
        set inside [expr {$i > 0 && $j > 0 && $i < $last_column && $j < $last_row}]
        set leaves [expr {$ni == 0 || $nj == 0 || $ni == $last_column || $nj == $last_row}]
        if {$inside && $leaves} {
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set oi [expr {$i + $di}]
                set oj [expr {$j + $dj}]
                set border [expr {$oi == 0 || $oj == 0 || $oi == $last_column || $oj == $last_row}]
                if {$border && [dict exists $from $oi,$oj]} {
                    if {$di != 0} {
                        return [list [lindex $xs [expr {max($i, $oi)}]] \
                            [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]]
                    }
                    return [list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] \
                        [lindex $ys [expr {max($j, $oj)}]]]
                }
            }
            return [list [lindex $xs [expr {max($i, $ni)}]] [lindex $ys [expr {max($j, $nj)}]]]
        }
        set cell $next
    }
    return {}
}

# Measure the narrowest width of a ring
# The width at a covered cell is the shorter of the covered runs through it
# across and along; the ring's width is the least of these.
proc ::rsdac::ring::width {xs ys covered} {
    set narrowest {}
    foreach key [dict keys $covered] {
        lassign [split $key ,] i j
        set across [run $xs $covered $i $j 1 0]
        set along [run $ys $covered $i $j 0 1]
        set local [expr {min($across, $along)}]
        if {$narrowest eq "" || $local < $narrowest} {
            set narrowest $local
        }
    }
    return $narrowest
}

# Measure a covered run through a cell in one direction
proc ::rsdac::ring::run {edges covered i j di dj} {
    set index [expr {$di ? $i : $j}]
    set low $index
    while {[dict exists $covered [expr {$i + $di * ($low - 1 - $index)}],[expr {$j + $dj * ($low - 1 - $index)}]]} {
        incr low -1
    }
    set high $index
    while {[dict exists $covered [expr {$i + $di * ($high + 1 - $index)}],[expr {$j + $dj * ($high + 1 - $index)}]]} {
        incr high
    }
    return [expr {[lindex $edges $high+1] - [lindex $edges $low]}]
}

# Give the gap between two rectangles
proc ::rsdac::ring::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# Judge a ring
# tap holds the p+ tap rectangles and devices every other device
# rectangle, both in Magic units. Gives a dict whose status is closed, open,
# none or outside, with the ring's rectangles, the place of a gap or of a
# device outside, and for a closed ring its narrowest width and smallest
# clearance to the devices, all in Magic units.
proc ::rsdac::ring::judge {tap devices} {
    if {[llength $devices] == 0} {
        ::rsdac::refuse "the layout holds no device"
    }
    lassign [bounds $devices] dx1 dy1 dx2 dy2
    set centre_x [expr {($dx1 + $dx2) / 2}]
    set centre_y [expr {($dy1 + $dy2) / 2}]

    # Take the largest piece of tap around the devices' centre as the ring
    # The cells' own taps stay devices.
    set ring {}
    set ring_area -1
    set others {}
    if {[llength $tap] > 0} {
        foreach piece [pieces [strips $tap]] {
            lassign [bounds $piece] x1 y1 x2 y2
            set area [expr {wide($x2 - $x1) * ($y2 - $y1)}]
            if {$x1 < $centre_x && $centre_x < $x2 && $y1 < $centre_y && $centre_y < $y2 && $area > $ring_area} {
                if {$ring ne ""} {
                    lappend others {*}$ring
                }
                set ring $piece
                set ring_area $area
            } else {
                lappend others {*}$piece
            }
        }
    }
    if {$ring eq ""} {
        return [dict create status none]
    }
    lappend devices {*}$others

    # Merge the ring's own strips again
    # The cells' taps split the bands that the ring shared with them.
    set merged {}
    foreach band [strips $ring] {
        lassign $band y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend merged [list $x1 $y1 $x2 $y2]
        }
    }
    set ring $merged

    # Flood from outside and look for a way in
    lassign [grid $ring] xs ys covered
    set from [flood $xs $ys $covered]
    set start [cell_of $xs $ys $centre_x $centre_y]
    if {[dict exists $covered [join $start ,]]} {
        ::rsdac::refuse "the devices' centre lies on the ring itself"
    }
    if {[dict exists $from [join $start ,]]} {
        set gap [gap_on_way $xs $ys $covered $from $start]
        return [dict create status open ring $ring gap $gap]
    }

    # Find any device corner that the flood reaches
    # A corner beyond the grid lies beyond the ring's bounding box.
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    foreach device $devices {
        lassign $device x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            lassign [cell_of $xs $ys $x $y] i j
            if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows || [dict exists $from $i,$j]} {
                return [dict create status outside ring $ring place [list $x $y]]
            }
        }
    }

    # Measure the width and the clearance
    set clearance {}
    set nearest {}
    foreach device $devices {
        foreach rect $ring {
            set gap [distance $device $rect]
            if {$clearance eq "" || $gap < $clearance} {
                set clearance $gap
                set nearest $device
            }
        }
    }
    return [dict create status closed ring $ring width [width $xs $ys $covered] \
        clearance $clearance nearest $nearest]
}

# Judge the layers of a read layout
proc ::rsdac::ring::judge_layers {layers} {
    variable tap_layers
    variable device_pattern
    set tap {}
    set devices {}
    dict for {layer rects} $layers {
        if {$layer in $tap_layers} {
            lappend tap {*}$rects
        } elseif {$layer ne "unit" && [regexp $device_pattern $layer]} {
            lappend devices {*}$rects
        }
    }
    return [judge $tap $devices]
}
