# Placement tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give each group's offsets, rounded
proc offsets {weights grid} {
    set result {}
    foreach entry [::rsdac::place::measure $weights $grid] {
        lappend result [dict get $entry name] \
            [format %.4f [dict get $entry dx]] [format %.4f [dict get $entry dy]]
    }
    return $result
}

# Count the slots that each group holds
proc tally {grid} {
    set counts {}
    foreach row $grid {
        foreach slot $row {
            dict incr counts $slot
        }
    }
    return $counts
}

# Build a 6 x 6 grid of tied-off cells with one component of 16 cells
# Rows 1 to 4 hold the component in columns 0, 3, 4 and 5. Its centroid is
# then at column 3.0 and row 2.5, against a centre of 2.5 and 2.5, so it lies
# exactly half a pitch right of the centre. The 20 tied-off cells hold the
# remaining column sum, 90 - 48 = 42, so they sit at column 2.1, 0.4 left.
proc sixteen {} {
    set grid [lrepeat 6 [lrepeat 6 D]]
    foreach row {1 2 3 4} {
        foreach column {0 3 4 5} {
            lset grid $row $column 0
        }
    }
    return $grid
}

# The 4 x 4 case worked out
# Weights 1, 2, 4 and 8 fill 15 slots and one is tied off. The centre lies
# at column 1.5, row 1.5. The single cell of weight 1 goes to the nearest
# slot of the lower half, column 1, row 1, and its tied-off partner to the
# mirror, column 2, row 2. Every other component takes whole mirror pairs,
# so its centroid is the centre. Offsets in pitches: weight 1 at
# (1 - 1.5, 1 - 1.5) = (-0.5, -0.5); weights 2, 4 and 8 at (0, 0); the
# tied-off cell at (0.5, 0.5).
test place-1 {a 4 x 4 array matches the offsets worked out by hand} -body {
    set grid [::rsdac::place::plan {1 2 4 8} 4 4 0]
    list [lindex $grid 1 1] [lindex $grid 2 2] [offsets {1 2 4 8} $grid]
} -result {0 D {0 -0.5000 -0.5000 1 0.0000 0.0000 2 0.0000 0.0000 3 0.0000 0.0000 dummy 0.5000 0.5000}}

test place-2 {the 4 x 4 array's worst offset is half a pitch and passes} -body {
    set entries [::rsdac::place::measure {1 2 4 8} [::rsdac::place::plan {1 2 4 8} 4 4 0]]
    list [::rsdac::place::worst $entries] [::rsdac::place::judge $entries]
} -result {{0 0.5} 1}

test place-3 {the block uses every slot once and gives each component its weight} -body {
    set placement [::rsdac::place::block [::rsdac::params::block]]
    set weights [dict get $placement weights]
    set grid [dict get $placement grid]
    set counts [tally $grid]
    set wrong {}
    set index 0
    foreach weight $weights {
        if {[dict get $counts $index] != $weight} {
            lappend wrong $index
        }
        incr index
    }
    set refs [lsearch -all -regexp [dict keys $counts] {^R}]
    set twice [lmap name [dict keys $counts] {
        expr {[string match R* $name] && [dict get $counts $name] != 2 ? $name : [continue]}
    }]
    list [llength $grid] [llength [lindex $grid 0]] $wrong [llength $refs] $twice \
        [dict get $counts D]
} -result {12 24 {} 10 {} 13}

test place-4 {the block's centroids lie within half a pitch} -body {
    set placement [::rsdac::place::block [::rsdac::params::block]]
    set entries [::rsdac::place::measure [dict get $placement weights] [dict get $placement grid]]
    list [::rsdac::place::judge $entries] [lindex [::rsdac::place::worst $entries] 1]
} -result {1 0.5}

test place-5 {each block component spans as many rows and columns as it can} -body {
    set placement [::rsdac::place::block [::rsdac::params::block]]
    set short {}
    foreach entry [::rsdac::place::measure [dict get $placement weights] [dict get $placement grid]] {
        dict with entry {
            if {[string is entier $name] && ($rows < min($cells, 12) || $columns < min($cells, 24))} {
                lappend short $name
            }
        }
    }
    set short
} -result {}

test place-6 {the placement is the same every time} -body {
    set params [::rsdac::params::block]
    expr {[::rsdac::place::block $params] eq [::rsdac::place::block $params]}
} -result 1

# Give the lines of a placement map without its comments
proc map_lines {path} {
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    lmap line $lines {expr {[string index $line 0] eq "#" ? [continue] : $line}}
}

# The deal's tie rules decide where each component lands, and the case holds
# their result slot by slot. The first five differing slots are shown.
test place-7 {the block's placement equals the committed case in every slot} -body {
    set map [fresh placement.dat]
    lassign [run place -map $map] code
    set found [map_lines $map]
    set expected [map_lines [file join $cases placement_rs_idac8.dat]]
    set differ [lmap have $found want $expected {
        expr {$have eq $want ? [continue] : "$have, not $want"}
    }]
    list $code [llength $found] [lrange $differ 0 4]
} -result {0 288 {}}

# The ring of tied-off cells around a 3 x 2 core takes columns 0 and 4 and
# the rows below and above the core
test place-ring {the ring of a 3 x 2 core lies around the core} -body {
    ::rsdac::place::ring 3 2
} -result {{0 0} {1 0} {2 0} {3 0} {4 0} {0 1} {4 1} {0 2} {4 2} {0 3} {1 3} {2 3} {3 3} {4 3}}

# A reference is listed at the left one of its two slots. The 24 x 12 core
# and its ring fill 26 x 14 slots.
test place-8 {every cell of the block's array takes slots of its own} -body {
    set slots {}
    foreach instance [::rsdac::place::instances [::rsdac::params::block]] {
        lassign $instance name cell column row
        lappend slots [list $column $row]
        if {$cell eq "rs_ref"} {
            lappend slots [list [expr {$column + 1}] $row]
        }
    }
    set rows [lsort -integer -unique [lmap slot $slots {lindex $slot 1}]]
    list [llength $slots] [llength [lsort -unique $slots]] [lindex $rows 0] [lindex $rows end]
} -result {364 364 0 13}

test tally-1 {a new tally holds each row and column of the core once} -body {
    ::rsdac::place::tally_new 3 2
} -result {cells 0 square 0.0 row {0 0 1 0} column {0 0 1 0 2 0}}

test worst-1 {the largest offset is found when it comes last} -body {
    ::rsdac::place::worst [list [dict create name a dx 0.2 dy 0.1] \
        [dict create name b dx -0.1 dy 0.3] [dict create name c dx 0.05 dy -0.45]]
} -result {c 0.45}

test worst-2 {the largest offset is found when it comes first} -body {
    ::rsdac::place::worst [list [dict create name c dx 0.05 dy -0.45] \
        [dict create name b dx -0.1 dy 0.3] [dict create name a dx 0.2 dy 0.1]]
} -result {c 0.45}

test worst-3 {tied-off cells never count as the worst} -body {
    ::rsdac::place::worst [list [dict create name dummy dx 3.0 dy 2.0] \
        [dict create name 0 dx 0.1 dy 0.0]]
} -result {0 0.1}

test judge-1 {a centroid exactly half a pitch off passes} -body {
    set entries [::rsdac::place::measure {16} [sixteen]]
    list [offsets {16} [sixteen]] [::rsdac::place::judge $entries]
} -result {{0 0.5000 0.0000 dummy -0.4000 0.0000} 1}

test judge-2 {one cell moved a column puts the centroid just past half a pitch} -body {
    set grid [sixteen]
    lset grid 1 0 D
    lset grid 1 1 0
    set entries [::rsdac::place::measure {16} $grid]
    list [::rsdac::place::worst $entries] [::rsdac::place::judge $entries]
} -result {{0 0.5625} 0}

test refuse-1 {more cells than slots are refused} -body {
    list [catch {::rsdac::place::plan {8 8} 4 2 0} message] $message
} -result {1 {16 cells do not fit in 8 slots (4 x 2)}}

test refuse-2 {a negative weight is refused} -body {
    list [catch {::rsdac::place::plan {1 -2 4} 4 4 0} message] $message
} -result {1 {weight '-2' is not a whole number of at least 1}}

test refuse-3 {a fractional weight is refused} -body {
    list [catch {::rsdac::place::plan {1 2.5 4} 4 4 0} message] $message
} -result {1 {weight '2.5' is not a whole number of at least 1}}

test refuse-4 {a fractional column count in the parameter file is refused} -body {
    lassign [run place -params [variant columns {array_columns 24.5}]] code output
    list $code [string match "*column count must be a whole number*'24.5'*" $output]
} -result {1 1}

test refuse-5 {an odd row count is refused} -body {
    lassign [run place -params [variant rows {array_rows 11}]] code output
    list $code [string match "*row count must be even, not 11*" $output]
} -result {1 1}

test refuse-6 {a garbled floor-plan value is refused} -body {
    lassign [run place -params [variant garbled {ref_count 1O}]] code output
    list $code [string match "*ref_count is not a number*" $output]
} -result {1 1}

test refuse-7 {a missing floor-plan value is refused} -body {
    lassign [run place -params [variant dropped {array_rows ""}]] code output
    list $code [string match "*lacks parameter array_rows*" $output]
} -result {1 1}

test refuse-8 {a core too small for the block is refused with no map} -body {
    set map [fresh small.dat]
    lassign [run place -params [variant small {array_rows 10}] -map $map] code output
    list $code [string match "*275 cells do not fit in 240 slots*" $output] [file exists $map]
} -result {1 1 0}

test measure-1 {a component short of its weight is refused} -body {
    set grid [sixteen]
    lset grid 1 0 D
    list [catch {::rsdac::place::measure {16} $grid} message] $message
} -result {1 {component 0 holds 15 cells, not its weight 16}}

test measure-2 {a reference split over two rows is refused} -body {
    set grid [lrepeat 2 [lrepeat 4 D]]
    lset grid 0 0 R0
    lset grid 1 0 R0
    lset grid 0 1 0
    list [catch {::rsdac::place::measure {1} $grid} message] $message
} -result {1 {reference R0 does not take two neighbouring slots of one row}}

test measure-3 {a slot that names nothing known is refused} -body {
    set grid [lrepeat 2 [lrepeat 2 D]]
    lset grid 0 0 0
    lset grid 1 1 X
    list [catch {::rsdac::place::measure {1} $grid} message] $message
} -result {1 {slot at column 1, row 1 holds 'X', which is no component, reference or D}}

test command-1 {rsdac place prints the table and the largest offset} -body {
    set map [fresh map.dat]
    lassign [run place -map $map] code output
    set fh [open $map r]
    set lines [llength [split [string trim [read $fh]] \n]]
    close $fh
    list $code [regexp {largest offset = 0.5000 pitch, group 0} $output] \
        [regexp {centroids = within half a pitch} $output] $lines
} -result {0 1 1 289}

test doc-1 {the array guide holds the table that rsdac place prints} -body {
    set fh [open [file join $root doc array.md] r]
    set text [read $fh]
    close $fh
    regexp {```\n(group .*?)```} $text -> table
    lassign [run place] code output
    list $code [expr {[string trim $table] eq [string trim $output]}]
} -result {0 1}

cleanupTests
