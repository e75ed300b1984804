# rs_idac8 guard-ring check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac
crashbackups stop

# Find the arguments after this script
# Magic passes its whole command line in argv, options included.
proc arguments {} {
    global argv
    set script [file normalize [info script]]
    set index [lsearch -exact [lmap word $argv {file normalize $word}] $script]
    return [lrange $argv [expr {$index + 1}] end]
}

# Give a point or a length in um
proc um {value unit} {
    return [format %.3f [expr {$value * $unit}]]
}

# Find the net of the ring
# Magic's own connectivity names the net of the ring's p+ tap in the
# hierarchical layout, where the top cell's VSS label names the ground.
proc ring_net {cell rect unit} {
    load $cell
    lassign $rect x1 y1 x2 y2
    box values [um $x1 $unit]um [um $y1 $unit]um [um $x2 $unit]um [um $y2 $unit]um
    select clear
    select area psd
    set names [lsort -unique [getnode]]
    select clear
    return $names
}

# Check the ring of one cell in one GDS file
proc check {gds cell} {
    if {![file isfile $gds] || ![file readable $gds]} {
        error "cannot read the layout: $gds is missing or unreadable"
    }
    puts "check_ring: reading $gds"
    if {[catch {gds read $gds} message]} {
        error "cannot read the layout $gds: $message"
    }
    if {$cell ni [cellname list allcells]} {
        error "cannot read the layout: $gds holds no cell $cell"
    }

    # Flatten the cell and save its tiles
    load $cell
    set flat ${cell}_ring_flat
    flatten $flat
    load $flat
    set mag [file join [file dirname [file normalize $gds]] $flat.mag]
    save $mag
    puts "check_ring: flattened $cell into $mag"

    # Judge the ring's shape
    set layers [::rsdac::ring::read_mag $mag]
    set unit [dict get $layers unit]
    set result [::rsdac::ring::judge_layers $layers]
    switch -- [dict get $result status] {
        none {
            error "no guard ring: no p+ tap surrounds the centre of the devices"
        }
        open {
            lassign [dict get $result gap] x y
            error "guard ring open at ([um $x $unit], [um $y $unit]) um"
        }
        outside {
            lassign [dict get $result place] x y
            error "device outside the guard ring at ([um $x $unit], [um $y $unit]) um"
        }
    }

    # Judge the ring's net
    set names [ring_net $cell [lindex [dict get $result ring] 0] $unit]
    if {$names ne "VSS"} {
        error "guard ring not tied to VSS: its p+ tap is on net [join $names {, }]"
    }
    lassign [dict get $result nearest] x1 y1 x2 y2
    return [format "guard ring closed: narrowest width %s um, smallest clearance %s um to a device or tap at (%s, %s) to (%s, %s) um" \
        [um [dict get $result width] $unit] [um [dict get $result clearance] $unit] \
        [um $x1 $unit] [um $y1 $unit] [um $x2 $unit] [um $y2 $unit]]
}

# Run the check
# Every failure quits Magic with code 1, so make stops.
set failed [catch {
    set words [arguments]
    if {[llength $words] != 2} {
        error "give the GDS file and the cell name"
    }
    puts [check {*}$words]
} message]
if {$failed} {
    puts "check_ring: $message"
    exit 1
}
quit -noprompt
