# rs_idac8 antenna check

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

# Keep what Magic prints on each channel
# Magic prints through Tcl's channels, so a channel transform sees every
# line. Each channel keeps its own text, because stdout is buffered and
# would land in the middle of the violations that Magic prints on stderr.
namespace eval capture {
    variable text {stdout {} stderr {}}
}
proc capture::handler {name command channel args} {
    variable text
    switch -- $command {
        initialize { return {initialize finalize write flush} }
        finalize - flush { return }
        write {
            dict append text $name [lindex $args 0]
            return [lindex $args 0]
        }
    }
}
proc capture::start {} {
    variable text
    set text {stdout {} stderr {}}
    foreach name {stdout stderr} {
        chan push $name [list ::capture::handler $name]
    }
}
proc capture::stop {} {
    variable text
    foreach name {stdout stderr} {
        flush $name
        chan pop $name
    }
    return $text
}

# Name the net under a rectangle of one plane
# The rectangle is in Magic units. A plane that is no layer of its own
# falls back to every layer in the rectangle.
proc net_at {rect plane} {
    lassign $rect x1 y1 x2 y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    select clear
    if {[catch {select area [lindex $plane 0]}]} {
        select area
    }
    set names [lsort -unique [getnode]]
    select clear
    if {[llength $names] == 0} {
        return "unnamed"
    }
    return [join $names ", "]
}

# Count the devices in an extracted cell
proc device_count {path} {
    if {![file readable $path]} {
        error "cannot run the antenna check: Magic wrote no $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return [regexp -all -line {^device } $text]
}

# Check the antennas of one cell in one GDS file
proc check {gds cell} {
    if {![file isfile $gds] || ![file readable $gds]} {
        error "cannot read the layout: $gds is missing or unreadable"
    }
    set gds [file normalize $gds]
    puts "check_antenna: reading $gds"
    if {[catch {gds read $gds} message]} {
        error "cannot read the layout $gds: $message"
    }
    if {$cell ni [cellname list allcells]} {
        error "cannot read the layout: $gds holds no cell $cell"
    }

    # Flatten the cell
    # The flat cell names each net by the top cell's labels, so a violation
    # can be given its net.
    load $cell
    set flat ${cell}_antenna_flat
    flatten $flat
    load $flat
    select top cell

    # Extract and run Magic's antenna check in a folder of its own
    set folder [file rootname $gds]_antenna
    file mkdir $folder
    set here [pwd]
    cd $folder
    puts "check_antenna: extracting $flat in $folder"
    capture::start
    set failed [catch {
        extract all
        antennacheck debug
        antennacheck
    } message]
    set text [capture::stop]
    cd $here
    if {$failed} {
        error "cannot run the antenna check: $message"
    }
    set devices [device_count [file join $folder $flat.ext]]
    if {$devices == 0} {
        error "cannot run the antenna check: the extraction of $cell holds no device"
    }
    set violations [::rsdac::antenna::parse [dict get $text stdout] [dict get $text stderr]]
    puts "check_antenna: judged $devices devices"
    if {[llength $violations] == 0} {
        return "antenna clean: no violation in $cell"
    }

    # Name each violation's net
    set nets {}
    foreach violation $violations {
        set plane [dict get $violation plane]
        set net [net_at [dict get $violation antenna] $plane]
        dict set violation net $net
        lappend named $violation
        dict set nets $net 1
        puts [format "check_antenna: net %s, plane %s, ratio %.1f over %s" \
            $net $plane [dict get $violation ratio] [dict get $violation limit]]
    }
    set worst [::rsdac::antenna::worst $named]
    error [format "antenna violation: %d on %d nets, worst ratio %.1f over %s on net %s, plane %s" \
        [llength $violations] [dict size $nets] [dict get $worst ratio] \
        [dict get $worst limit] [dict get $worst net] [dict get $worst plane]]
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
    puts "check_antenna: $message"
    exit 1
}
quit -noprompt
