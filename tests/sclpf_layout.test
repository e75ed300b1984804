# Filter layout tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Draw the filter once and keep what the probe prints
# The probe draws the block in Magic from the generators and writes no GDS.
proc layout_probe {} {
    if {[info exists ::layout_probe]} {
        return $::layout_probe
    }
    puts "sclpf_layout: drawing rs_sclpf in Magic"
    set rc [file join [kit_root] sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::cases sclpf_layout_probe.tcl] <@ [open /dev/null] 2>@1} output]
    set result [dict create failed $failed pins {} rows {}]
    foreach line [split $output \n] {
        if {[regexp {^probe: pin (\S+) (.*)$} $line -> name rect]} {
            dict set result pins $name $rect
        } elseif {[regexp {^probe: row (.*)$} $line -> row]} {
            dict lappend result rows $row
        } elseif {[regexp {^probe: (drc|size|units|error) (.*)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    set ::layout_probe $result
    return $result
}

test layout-1 {the filter draws without a Magic DRC error} -body {
    set probe [layout_probe]
    list [dict get $probe failed] [dict get $probe drc]
} -result {0 0}

test layout-2 {the array holds the 331 units, 5 tied-off units in the core and a ring of 80} -body {
    set probe [layout_probe]
    set counts {}
    foreach row [dict get $probe rows] {
        foreach slot $row {
            dict incr counts [expr {$slot eq "D" ? "D" : ($slot eq "VOUT" ? "VOUT" : "bank")}]
        }
    }
    list [dict get $counts bank] [dict get $counts VOUT] [dict get $counts D] [dict get $probe units]
} -result {63 268 5 416}

# Each component's centroid, C2's too, in pitches from the core's centre,
# the larger of its offsets in x and y
test layout-3 {every net's centroid lies within half a pitch of the array's centre} -body {
    set rows [dict get [layout_probe] rows]
    set columns [llength [lindex $rows 0]]
    set sums {}
    set row_index 0
    foreach row $rows {
        set column 0
        foreach slot $row {
            if {$slot ne "D"} {
                dict lappend sums $slot [list [expr {$column - ($columns - 1) / 2.0}] \
                    [expr {$row_index - ([llength $rows] - 1) / 2.0}]]
            }
            incr column
        }
        incr row_index
    }
    set worst 0.0
    dict for {net places} $sums {
        set x 0.0
        set y 0.0
        foreach place $places {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        set count [llength $places]
        set worst [expr {max($worst, abs($x / $count), abs($y / $count))}]
    }
    list [dict size $sums] [expr {$worst <= 0.5}]
} -result {12 1}

test layout-4 {every pin of the filter lies on the block's edge} -body {
    set probe [layout_probe]
    lassign [dict get $probe size] width height
    set off {}
    dict for {name rect} [dict get $probe pins] {
        lassign $rect layer x1 y1 x2 y2
        if {abs($y1) > 1e-6 && abs($y2 - $height) > 1e-6 && abs($x1) > 1e-6 && abs($x2 - $width) > 1e-6} {
            lappend off $name
        }
    }
    list [join [lsort [dict keys [dict get $probe pins]]]] $off
} -result {{CLK TRIM[0] TRIM[10] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] TRIM[7] TRIM[8] TRIM[9] VDD VIN VOUT VSS} {}}

test layout-5 {the pins take the layers of the filter guide's pin table} -body {
    set layers {}
    dict for {name rect} [dict get [layout_probe] pins] {
        dict set layers [regsub {\[[0-9]+\]} $name {[k]}] [lindex $rect 0]
    }
    join [lsort -stride 2 $layers]
} -result {CLK metal4 TRIM[k] metal4 VDD metal4 VIN metal4 VOUT metal4 VSS metal1}

cleanupTests
