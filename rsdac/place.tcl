# Common-centroid placement

namespace eval ::rsdac::place {
    # Set the block's weight set
    variable grouping un
    variable bits 8

    # Set the centroid limit in cell pitches
    variable limit 0.5
}

# Check a floor-plan count
proc ::rsdac::place::count {value what least even} {
    if {![string is entier -strict $value] || $value < $least} {
        ::rsdac::refuse "$what must be a whole number of at least $least, not '$value'"
    }
    if {$even && $value % 2} {
        ::rsdac::refuse "$what must be even, not $value, so that every slot has a mirror"
    }
    return [expr {$value + 0}]
}

# Check the weights
proc ::rsdac::place::check_weights {weights} {
    if {[llength $weights] == 0} {
        ::rsdac::refuse "the weight set is empty"
    }
    foreach weight $weights {
        if {![string is entier -strict $weight] || $weight < 1} {
            ::rsdac::refuse "weight '$weight' is not a whole number of at least 1"
        }
    }
}

# Give a slot's offset from the array centre, in pitches
proc ::rsdac::place::offset {columns rows column row} {
    return [list [expr {$column - ($columns - 1) / 2.0}] [expr {$row - ($rows - 1) / 2.0}]]
}

# Rank a slot by its distance from the centre
# The larger of the two offsets decides, then the sum of squares.
proc ::rsdac::place::distance {columns rows column row} {
    lassign [offset $columns $rows $column $row] dx dy
    return [list [expr {max(abs($dx), abs($dy))}] [expr {$dx * $dx + $dy * $dy}]]
}

# List the free mirror pairs, nearest the centre first
# A pair is its slot in the lower half, as column and row; its mirror is the
# slot turned half a turn about the centre.
proc ::rsdac::place::free_pairs {grid columns rows} {
    set pairs {}
    for {set row 0} {$row < $rows / 2} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $grid $row $column] ne ""} {
                continue
            }
            lassign [distance $columns $rows $column $row] far square
            lappend pairs [list $far $square [expr {$row * $columns + $column}] $column $row]
        }
    }
    return [lmap pair [lsort -real -index 0 [lsort -real -index 1 [lsort -integer -index 2 $pairs]]] {
        lrange $pair 3 4
    }]
}

# Fill a slot and its mirror
proc ::rsdac::place::put {gridName columns rows column row first second} {
    upvar 1 $gridName grid
    lset grid $row $column $first
    lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $second
}

# Score a pair for a group of cells
# Cells already in the pair's rows and columns count first, so a group spreads
# over as many rows and columns as it can. Then the group's mean squared
# distance from the centre is kept near the array's, so that a bowl-shaped
# gradient moves every group alike.
proc ::rsdac::place::score {tallyName columns rows column row target} {
    upvar 1 $tallyName tally
    set mirror_column [expr {$columns - 1 - $column}]
    set mirror_row [expr {$rows - 1 - $row}]
    set repeats [expr {[dict get $tally row $row] + [dict get $tally row $mirror_row] \
        + [dict get $tally column $column] + [dict get $tally column $mirror_column]}]
    lassign [distance $columns $rows $column $row] - square
    set mean [expr {([dict get $tally square] + 2 * $square) / ([dict get $tally cells] + 2.0)}]
    return [list $repeats [expr {abs($mean - $target)}]]
}

# Start the tally of a group
proc ::rsdac::place::tally_new {columns rows} {
    set tally [dict create cells 0 square 0.0]
    for {set row 0} {$row < $rows} {incr row} {
        dict set tally row $row 0
    }
    for {set column 0} {$column < $columns} {incr column} {
        dict set tally column $column 0
    }
    return $tally
}

# Add a slot to a group's tally
proc ::rsdac::place::tally_add {tallyName columns rows column row} {
    upvar 1 $tallyName tally
    dict set tally row $row [expr {[dict get $tally row $row] + 1}]
    dict set tally column $column [expr {[dict get $tally column $column] + 1}]
    dict incr tally cells
    lassign [distance $columns $rows $column $row] - square
    dict set tally square [expr {[dict get $tally square] + $square}]
}

# Pick the best pair for a group
# Ties go to the pair nearest the centre, the order free_pairs gives.
proc ::rsdac::place::best {tallyName pairs columns rows target} {
    upvar 1 $tallyName tally
    set chosen {}
    foreach pair $pairs {
        set key [score tally $columns $rows {*}$pair $target]
        if {$chosen eq "" || [lindex $key 0] < [lindex $best 0] || \
                ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1] - 1e-9)} {
            set chosen $pair
            set best $key
        }
    }
    return $chosen
}

# Place a weight set in the core
# The grid is a list of rows, row 0 at the bottom. A slot holds a component's
# index, R and a reference's number for each of the reference's two slots,
# or D for a tied-off cell.
proc ::rsdac::place::plan {weights columns rows refs} {
    set columns [count $columns "the column count" 2 1]
    set rows [count $rows "the row count" 2 1]
    set refs [count $refs "the reference count" 0 1]
    check_weights $weights
    set cells [expr {[tcl::mathop::+ {*}$weights] + 2 * $refs}]
    set slots [expr {$columns * $rows}]
    if {$cells > $slots} {
        ::rsdac::refuse "$cells cells do not fit in $slots slots ($columns x $rows)"
    }
    if {$refs > 0 && $columns < 4} {
        ::rsdac::refuse "a reference takes two slots of a row, so the core needs 4 columns or more"
    }
    set dummies [expr {$slots - $cells}]
    set grid [lrepeat $rows [lrepeat $columns {}]]

    # Pair the single cells of odd weights near the centre
    # The lightest go nearest, so that one cell off centre moves a light
    # component's centroid least. An odd one out shares its pair with a
    # tied-off cell.
    set odd {}
    set index 0
    foreach weight $weights {
        if {$weight % 2} {
            lappend odd [list $index $weight]
        }
        incr index
    }
    set odd [lmap item [lsort -integer -index 1 [lsort -integer -index 0 $odd]] {lindex $item 0}]
    while {[llength $odd] > 0} {
        set first [lindex $odd 0]
        set second [expr {[llength $odd] > 1 ? [lindex $odd 1] : "D"}]
        if {$second eq "D"} {
            incr dummies -1
        }
        set odd [lrange $odd 2 end]
        put grid $columns $rows {*}[lindex [free_pairs $grid $columns $rows] 0] $first $second
    }

    # Put the tied-off pairs at the corners
    set pairs [free_pairs $grid $columns $rows]
    for {set pair 0} {$pair < $dummies / 2} {incr pair} {
        put grid $columns $rows {*}[lindex $pairs end-$pair] D D
    }

    # Work out the target mean squared distance
    set total 0.0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set total [expr {$total + [lindex [distance $columns $rows $column $row] 1]}]
        }
    }
    set target [expr {$total / $slots}]

    # Place the references in mirror pairs of double slots
    # A double slot starts on an even column, so its mirror does too.
    set tally [tally_new $columns $rows]
    for {set pair 0} {$pair < $refs / 2} {incr pair} {
        set doubles {}
        foreach slot [free_pairs $grid $columns $rows] {
            lassign $slot column row
            if {$column % 2 == 0 && [lindex $grid $row [expr {$column + 1}]] eq ""} {
                lappend doubles $slot
            }
        }
        if {[llength $doubles] == 0} {
            ::rsdac::refuse "no free pair of double slots is left for reference pair $pair"
        }
        lassign [best tally $doubles $columns $rows $target] column row
        set left R[expr {2 * $pair}]
        set right R[expr {2 * $pair + 1}]
        put grid $columns $rows $column $row $left $right
        put grid $columns $rows [expr {$column + 1}] $row $left $right
        foreach step {0 1} {
            tally_add tally $columns $rows [expr {$column + $step}] $row
            tally_add tally $columns $rows [expr {$columns - 1 - $column - $step}] \
                [expr {$rows - 1 - $row}]
        }
    }

    # Deal the component pairs in turn
    # Each step serves the component furthest behind its share, the rule of
    # Sainte-Lague, so that every component is spread over the whole deal.
    set placed {}
    set tallies {}
    set index 0
    foreach weight $weights {
        lappend placed 0
        lappend tallies [tally_new $columns $rows]
        incr index
    }
    while 1 {
        set next -1
        set index 0
        foreach weight $weights done $placed {
            set share [expr {$weight / 2}]
            if {$done < $share} {
                set rank [expr {($done + 0.5) / $share}]
                if {$next < 0 || $rank < $lowest} {
                    set next $index
                    set lowest $rank
                }
            }
            incr index
        }
        if {$next < 0} {
            break
        }
        set tally [lindex $tallies $next]
        lassign [best tally [free_pairs $grid $columns $rows] $columns $rows $target] column row
        put grid $columns $rows $column $row $next $next
        tally_add tally $columns $rows $column $row
        tally_add tally $columns $rows [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]
        lset tallies $next $tally
        lset placed $next [expr {[lindex $placed $next] + 1}]
    }
    return $grid
}

# Measure a placement
# Gives one entry a group: its name, weight, cells, centroid offset in x and
# y in pitches, and the rows and columns it spans. The references form one
# group, and the tied-off cells another that no limit applies to.
proc ::rsdac::place::measure {weights grid} {
    check_weights $weights
    set rows [llength $grid]
    if {$rows == 0} {
        ::rsdac::refuse "the placement is empty"
    }
    set columns [llength [lindex $grid 0]]
    set count [llength $weights]
    set groups {}
    set refs {}

    # Collect every slot
    for {set row 0} {$row < $rows} {incr row} {
        if {[llength [lindex $grid $row]] != $columns} {
            ::rsdac::refuse "placement row $row holds [llength [lindex $grid $row]] slots, not $columns"
        }
        for {set column 0} {$column < $columns} {incr column} {
            set slot [lindex $grid $row $column]
            if {[string is entier -strict $slot] && $slot >= 0 && $slot < $count} {
                set group [expr {$slot + 0}]
            } elseif {[regexp {^R([0-9]+)$} $slot]} {
                set group ref
                dict lappend refs $slot [list $column $row]
            } elseif {$slot eq "D"} {
                set group dummy
            } else {
                ::rsdac::refuse "slot at column $column, row $row holds '$slot', which is no component, reference or D"
            }
            dict lappend groups $group [list $column $row]
        }
    }

    # Check each reference's two slots
    dict for {name places} $refs {
        lassign [lsort -integer -index 0 $places] left right
        if {[llength $places] != 2 || [lindex $left 1] != [lindex $right 1] \
                || [lindex $right 0] != [lindex $left 0] + 1} {
            ::rsdac::refuse "reference $name does not take two neighbouring slots of one row"
        }
    }

    # Measure each group
    set result {}
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order $index
    }
    lappend order ref dummy
    foreach group $order {
        set places [expr {[dict exists $groups $group] ? [dict get $groups $group] : {}}]
        set weight [expr {[string is entier $group] ? [lindex $weights $group] : [llength $places]}]
        if {[string is entier $group] && [llength $places] != $weight} {
            ::rsdac::refuse "component $group holds [llength $places] cells, not its weight $weight"
        }
        if {[llength $places] == 0} {
            continue
        }
        set sum_x 0.0
        set sum_y 0.0
        foreach place $places {
            lassign [offset $columns $rows {*}$place] dx dy
            set sum_x [expr {$sum_x + $dx}]
            set sum_y [expr {$sum_y + $dy}]
        }
        set cells [llength $places]
        lappend result [dict create name $group weight $weight cells $cells \
            dx [expr {$sum_x / $cells}] dy [expr {$sum_y / $cells}] \
            rows [llength [lsort -unique [lmap place $places {lindex $place 1}]]] \
            columns [llength [lsort -unique [lmap place $places {lindex $place 0}]]]]
    }
    return $result
}

# Find the largest centroid offset
# Gives the group's name and the offset; the first of equal offsets wins.
# Tied-off cells are left out, since no current flows in them.
proc ::rsdac::place::worst {entries} {
    set name {}
    set largest -1.0
    foreach entry $entries {
        if {[dict get $entry name] eq "dummy"} {
            continue
        }
        set size [expr {max(abs([dict get $entry dx]), abs([dict get $entry dy]))}]
        if {$size > $largest} {
            set largest $size
            set name [dict get $entry name]
        }
    }
    if {$name eq ""} {
        ::rsdac::refuse "the placement holds no component"
    }
    return [list $name $largest]
}

# Judge a placement against the centroid limit
# A tiny allowance keeps an offset of exactly half a pitch on the right side
# of the limit despite rounding.
proc ::rsdac::place::judge {entries} {
    variable limit
    lassign [worst $entries] name largest
    return [expr {$largest <= $limit + 1e-9}]
}

# List the ring of tied-off cells around the core
# Gives column and row of each, counted from the ring's own lower left
# corner, bottom row first, then the two sides, then the top row.
proc ::rsdac::place::ring {columns rows} {
    set result {}
    for {set column 0} {$column < $columns + 2} {incr column} {
        lappend result [list $column 0]
    }
    for {set row 1} {$row <= $rows} {incr row} {
        lappend result [list 0 $row] [list [expr {$columns + 1}] $row]
    }
    for {set column 0} {$column < $columns + 2} {incr column} {
        lappend result [list $column [expr {$rows + 1}]]
    }
    return $result
}

# Read the block's floor plan and place it
proc ::rsdac::place::block {params} {
    variable grouping
    variable bits
    set weights [::rsdac::weights::nominal $grouping $bits]
    foreach name {array_columns array_rows ref_count} {
        if {![dict exists $params $name]} {
            ::rsdac::refuse "the parameters lack $name"
        }
    }
    set grid [plan $weights [dict get $params array_columns] [dict get $params array_rows] \
        [dict get $params ref_count]]
    return [dict create weights $weights grid $grid]
}

# List every cell of the array with its place
# Gives name, cell, column, row and component for each, on the grid of the
# whole array, ring included, so the core starts at column 1, row 1. A
# reference is listed once, at its left slot. The netlist writer and the
# layout generator both take the instances from here.
proc ::rsdac::place::instances {params} {
    set placement [block $params]
    set grid [dict get $placement grid]
    set result {}
    set units {}
    set dummies 0
    set row 0
    foreach slots $grid {
        set column 0
        foreach slot $slots {
            set place [list [expr {$column + 1}] [expr {$row + 1}]]
            if {$slot eq "D"} {
                lappend result [list d[incr dummies] rs_unit_dummy {*}$place {}]
            } elseif {[string index $slot 0] eq "R"} {
                if {$column == 0 || [lindex $slots [expr {$column - 1}]] ne $slot} {
                    lappend result [list $slot rs_ref {*}$place {}]
                }
            } else {
                dict incr units $slot
                lappend result [list c${slot}_[dict get $units $slot] rs_unit {*}$place $slot]
            }
            incr column
        }
        incr row
    }
    foreach place [ring [dict get $params array_columns] [dict get $params array_rows]] {
        lappend result [list d[incr dummies] rs_unit_dummy {*}$place {}]
    }
    return $result
}

# Format the centroid table
proc ::rsdac::place::table {weights grid} {
    set entries [measure $weights $grid]
    set lines [list [format "%-9s %6s %5s %8s %8s %4s %7s" \
        group weight cells dx dy rows columns]]
    foreach entry $entries {
        dict with entry {
            lappend lines [format "%-9s %6d %5d %8.4f %8.4f %4d %7d" \
                $name $weight $cells $dx $dy $rows $columns]
        }
    }
    lassign [worst $entries] name largest
    lappend lines [format "largest offset = %.4f pitch, group %s" $largest $name]
    lappend lines "centroids = [expr {[judge $entries] ? {within} : {beyond}}] half a pitch"
    return $lines
}

# Format the placement map for gnuplot
# One line a slot: column, row, a colour index and a label. Components take
# their index, then come the references and the tied-off cells.
proc ::rsdac::place::map {weights grid} {
    set count [llength $weights]
    set lines [list "# column row group label"]
    set row 0
    foreach slots $grid {
        set column 0
        foreach slot $slots {
            if {[string index $slot 0] eq "R"} {
                set group $count
                set label R
            } elseif {$slot eq "D"} {
                set group [expr {$count + 1}]
                set label D
            } else {
                set group $slot
                set label $slot
            }
            lappend lines "$column $row $group $label"
            incr column
        }
        incr row
    }
    return $lines
}
