# Guard-ring check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give a ring of four sides, in Magic units of 0.005 um
# The sides overlap at the corners. Each side may be cut by a gap, given as
# its side, its start along the side and its length.
proc ring {{gap {}} {width 82}} {
    set sides [dict create \
        bottom [list 0 0 1000 $width] \
        top [list 0 [expr {1000 - $width}] 1000 1000] \
        left [list 0 0 $width 1000] \
        right [list [expr {1000 - $width}] 0 1000 1000]]
    set rects {}
    dict for {side rect} $sides {
        lassign $rect x1 y1 x2 y2
        if {[lindex $gap 0] ne $side} {
            lappend rects $rect
            continue
        }
        lassign $gap - start length
        if {$side in {bottom top}} {
            lappend rects [list $x1 $y1 $start $y2] [list [expr {$start + $length}] $y1 $x2 $y2]
        } else {
            lappend rects [list $x1 $y1 $x2 $start] [list $x1 [expr {$start + $length}] $x2 $y2]
        }
    }
    return $rects
}

# Give one device in the middle
set middle {{400 400 600 600}}

# Judge and keep the status and the figures
proc verdict {tap devices} {
    set result [::rsdac::ring::judge $tap $devices]
    set status [dict get $result status]
    switch -- $status {
        closed  {return [list $status [dict get $result width] [dict get $result clearance]]}
        open    {return [list $status [dict get $result gap]]}
        outside {return [list $status [dict get $result place]]}
        default {return $status}
    }
}

test ring-1 {a closed ring passes with its width and clearance} -body {
    verdict [ring] $middle
} -result {closed 82 318.0}

test ring-2 {a gap in the bottom side fails at the gap} -body {
    verdict [ring {bottom 500 10}] $middle
} -result {open {505.0 0}}

test ring-3 {a gap in the top side fails at the gap} -body {
    verdict [ring {top 300 10}] $middle
} -result {open {305.0 1000}}

test ring-4 {a gap in the left side fails at the gap} -body {
    verdict [ring {left 700 10}] $middle
} -result {open {0 705.0}}

test ring-5 {a gap in the right side fails at the gap} -body {
    verdict [ring {right 200 10}] $middle
} -result {open {1000 205.0}}

test ring-6 {a gap of one grid step fails} -body {
    verdict [ring {right 500 1}] $middle
} -result {open {1000 500.5}}

test ring-7 {sides that only touch at a corner point fail at that point} -body {
    set tap [list {0 0 1000 82} {-82 82 0 1000} {-82 918 1000 1000} {918 0 1000 1000}]
    verdict $tap $middle
} -result {open {0 82}}

test ring-8 {sides that meet along an edge pass} -body {
    set tap [list {0 0 1000 82} {0 82 82 918} {0 918 1000 1000} {918 82 1000 918}]
    lindex [verdict $tap $middle] 0
} -result closed

test ring-9 {a device outside the ring fails at its corner} -body {
    verdict [ring] [list {400 400 600 600} {1200 450 1300 550}]
} -result {outside {1200 450}}

test ring-10 {a device across the ring fails} -body {
    lindex [verdict [ring] [list {400 400 600 600} {950 450 1050 550}]] 0
} -result outside

test ring-11 {no tap at all is no ring} -body {
    verdict {} $middle
} -result none

test ring-12 {taps that surround nothing are no ring} -body {
    verdict [list {100 100 300 182} {700 100 900 182}] $middle
} -result none

test ring-13 {a narrow right side is found as the narrowest width} -body {
    set tap [ring]
    lset tap 3 {960 0 1000 1000}
    lindex [verdict $tap $middle] 1
} -result 40

test ring-14 {a narrow left side is found as the narrowest width} -body {
    set tap [ring]
    lset tap 2 {0 0 40 1000}
    lindex [verdict $tap $middle] 1
} -result 40

test ring-15 {the nearest device sets the clearance when it comes last} -body {
    lindex [verdict [ring] [list {400 400 600 600} {200 400 300 500}]] 2
} -result 118.0

test ring-16 {the nearest device sets the clearance when it comes first} -body {
    lindex [verdict [ring] [list {200 400 300 500} {400 400 600 600}]] 2
} -result 118.0

test ring-17 {a cell's own tap inside the ring counts as a device} -body {
    set tap [concat [ring] {{150 150 250 190}}]
    lindex [verdict $tap $middle] 2
} -result 68.0

test ring-18 {a layout with no device is refused} -body {
    list [catch {::rsdac::ring::judge [ring] {}} message] $message
} -result {1 {the layout holds no device}}

# The devices' centre is (500, 500), and the ring's bottom side starts at y = 500
test ring-19 {a ring whose box only reaches the devices' centre is no ring} -body {
    verdict [list {0 500 1000 582} {0 1418 1000 1500} {0 500 82 1500} {918 500 1000 1500}] $middle
} -result none

test read-1 {a missing layout file is refused} -body {
    list [catch {::rsdac::ring::read_mag [fresh absent.mag]} message] \
        [string match "*missing or unreadable*" $message]
} -result {1 1}

test read-2 {a garbled rectangle is refused with its line} -body {
    set path [scratch_file garbled.mag "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 0 0 10\n<< end >>\n"]
    list [catch {::rsdac::ring::read_mag $path} message] [string match "*line 5: cannot read*" $message]
} -result {1 1}

test read-3 {a file that is not a Magic layout is refused} -body {
    set path [scratch_file other.mag "GDSII\n"]
    list [catch {::rsdac::ring::read_mag $path} message] [string match "*not a Magic layout*" $message]
} -result {1 1}

test read-4 {a layout of another kit is refused} -body {
    set path [scratch_file nokit.mag "magic\ntech nokit\n<< end >>\n"]
    list [catch {::rsdac::ring::read_mag $path} message] [string match "*drawn for nokit*" $message]
} -result {1 1}

test read-5 {rectangles are read in Magic units with the unit's length} -body {
    set path [scratch_file small.mag "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 278 0 360 82\n<< end >>\n"]
    set layers [::rsdac::ring::read_mag $path]
    list [dict get $layers unit] [dict get $layers psubdiff]
} -result {0.005 {{278 0 360 82}}}

# Run the ring check under Magic on a GDS file
# Gives the exit code and the check's own lines.
proc check_ring {gds cell {home {}}} {
    if {$home eq ""} {
        set home $::root
    }
    set pdk [kit_root]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $home layout check_ring.tcl] $gds $cell <@ [open /dev/null] 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(check_ring: (no|cannot|guard|device)|guard ring)}]
    return [list $failed [join $lines \n]]
}

# Draw one of the small test layouts
proc small_layout {variant} {
    set gds [fresh ring_$variant.gds]
    set pdk [kit_root]
    exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
        [file join $::cases ring_layout.tcl] $variant $gds <@ [open /dev/null] >@ [open /dev/null w] 2>@1
    return $gds
}

test magic-1 {a small ring tied to VSS passes} -body {
    lassign [check_ring [small_layout tied] ring_case] status lines
    list $status [string match "guard ring closed: narrowest width 0.410 um*" $lines]
} -result {0 1}

test magic-2 {a small ring cut off from VSS fails} -body {
    lassign [check_ring [small_layout floating] ring_case] status lines
    list $status [string match "*guard ring not tied to VSS*" $lines]
} -result {1 1}

test magic-3 {a small layout with no ring fails} -body {
    lassign [check_ring [small_layout none] ring_case] status lines
    list $status [string match "*no guard ring*" $lines]
} -result {1 1}

test magic-4 {a missing layout fails} -body {
    lassign [check_ring [fresh absent.gds] rs_idac8] status lines
    list $status [string match "*cannot read the layout*missing or unreadable*" $lines]
} -result {1 1}

test magic-5 {a file that is no GDS fails} -body {
    lassign [check_ring [scratch_file garbage.gds "not a layout\n"] rs_idac8] status lines
    list $status [string match "*cannot read the layout*" $lines]
} -result {1 1}

test magic-6 {the block as committed passes} -body {
    lassign [check_ring [block_layout] rs_idac8] status lines
    list $status [regexp {^guard ring closed: narrowest width 0\.410 um, smallest clearance 0\.725 um} $lines]
} -result {0 1}

test magic-7 {the block with the guard_ring_gap patch fails on its right side} -body {
    set copy [block_copy patched]
    exec patch -s -d $copy -p1 -i [file join $root tests faults guard_ring_gap.patch]
    lassign [check_ring [draw_block $copy] rs_idac8 $copy] status lines
    list $status $lines
} -result {1 {check_ring: guard ring open at (142.910, 73.100) um}}

cleanupTests
