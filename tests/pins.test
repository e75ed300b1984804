# Pin and via-cut probe tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run the KLayout probe on a GDS file
# Gives the exit code and the probe's lines. The window of links is in um.
proc probe {gds cell window} {
    set failed [catch {exec klayout -b -r [file join $::root tests probe_block.py] \
        -rd gds=$gds -rd cell=$cell -rd links=$window <@ [open /dev/null] 2>@1} output]
    return [list $failed [lsearch -all -inline -regexp [split $output \n] {^(probe:|pin |link )}]]
}

# Draw one of the small probe layouts
proc small_layout {variant} {
    set gds [fresh probe_$variant.gds]
    exec klayout -b -r [file join $::cases probe_layout.py] -rd variant=$variant -rd path=$gds \
        <@ [open /dev/null] >@ [open /dev/null w] 2>@1
    return $gds
}

# Give the pins that the probe found, one entry each, sorted
proc pins {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^pin (\S+) (\S+) width (\S+) um edge (\S+)$} $line -> name layer width side]} {
            lappend result [list $name $layer $width $side]
        }
    }
    return [lsort $result]
}

# Count the via sites of each layer by their number of cuts
proc sites {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^link (\S+) at .* cuts ([0-9]+)$} $line -> via cuts]} {
            dict incr result "$via $cuts"
        }
    }
    return [lsort -stride 2 $result]
}

test probe-1 {a pin on the edge and a via of two cuts pass} -body {
    lassign [probe [small_layout good] probe_case 0,0,10,10] status lines
    list $status [pins $lines] [sites $lines]
} -result {0 {{A met3 0.400 bottom}} {{via2 2} 1}}

test probe-2 {a pin 5 nm inside the edge fails} -body {
    lassign [probe [small_layout inside] probe_case 0,0,10,10] status lines
    list $status [lindex $lines end]
} -result {1 {probe: failed: pin A on met3 at (1.000, 0.005) does not touch the boundary}}

test probe-3 {a via of one cut fails} -body {
    lassign [probe [small_layout single] probe_case 0,0,10,10] status lines
    list $status [lindex $lines end]
} -result {1 {probe: failed: 1 of 1 via sites in the window have a single cut}}

test probe-4 {a missing layout fails} -body {
    lassign [probe [fresh absent.gds] rs_idac8 0,0,10,10] status lines
    list $status [string match "probe: failed: cannot read the layout*" [lindex $lines end]]
} -result {1 1}

# Probe the block as committed
# The window of links is the strip left of the array, which holds the VBN,
# VBC and VDD links and every core row's strap taps and nothing else.
set gds [block_layout]
lassign [probe $gds rs_idac8 0,0,11.9,146.2] block_status block_lines

test block-1 {every pin of the block touches its boundary} -body {
    set names [lsort -unique [lmap pin [pins $block_lines] {lindex $pin 0}]]
    set wanted [lsort [concat VDD VSS IREF IOUT [::rsdac::netlist::select_pins]]]
    list $block_status [expr {$names eq $wanted}]
} -result {0 1}

test block-2 {IOUT reaches the top edge on met4, at least 1.2 um wide} -body {
    set pin [lsearch -inline -index 0 [pins $block_lines] IOUT]
    lassign $pin name layer width side
    list $layer $side [expr {$width >= 1.2}]
} -result {met4 top 1}

test block-3 {VSS has its met1 pin and a wide met4 pin on the bottom edge} -body {
    lmap pin [lsearch -all -inline -index 0 [pins $block_lines] VSS] {
        lassign $pin name layer width side
        list $layer $side [expr {$width >= 100}]
    }
} -result {{met1 bottom 1} {met4 bottom 1}}

test block-4 {VDD has a wide met3 pin on the bottom edge} -body {
    lassign [lsearch -inline -index 0 [pins $block_lines] VDD] name layer width side
    list $layer $side [expr {$width >= 2.0}]
} -result {met3 bottom 1}

test block-5 {every VDD, VBC and VBN link and strap tap has two cuts} -body {
    sites $block_lines
} -result {{via1 2} 27 {via2 2} 27}

cleanupTests
