# Antenna check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give a report of Magic's antenna check
# Each violation is a plane and a ratio; the progress text says that the
# check ran to its end.
set progress "Building flattened netlist.\nRunning antenna checks.\nantennacheck finished.\n"
proc report {args} {
    set text ""
    foreach {plane ratio} $args {
        append text "Cell: case\nAntenna violation detected at plane $plane\n"
        append text "Effective antenna ratio $ratio > limit 400\n"
        append text "Gate rect (0 60) to (84 90)\nAntenna rect (120 25) to (2000 125)\n"
    }
    return $text
}

# Give the planes and ratios of the violations read
proc read_report {text} {
    set result {}
    foreach violation [::rsdac::antenna::parse $::progress $text] {
        lappend result [dict get $violation plane] [dict get $violation ratio]
    }
    return $result
}

test parse-1 {a report without violations gives none} -body {
    ::rsdac::antenna::parse $progress ""
} -result {}

test parse-2 {each violation is read with its plane and ratio} -body {
    read_report [report metal2 1148.9 metal3 449.607]
} -result {metal2 1148.9 metal3 449.607}

test parse-3 {a violation of a contact keeps that in its plane} -body {
    set text [string map {"plane metal2" "plane metal2 contact"} [report metal2 500]]
    read_report $text
} -result {{metal2 contact} 500}

test parse-4 {a check that did not finish is refused} -body {
    set text [string map {"antennacheck finished.\n" ""} $progress]
    list [catch {::rsdac::antenna::parse $text ""} message] \
        [string match "*did not run to its end*" $message]
} -result {1 1}

test parse-5 {a check that never started is refused} -body {
    list [catch {::rsdac::antenna::parse "No planeorder specified\n" ""} message] \
        [string match "*did not run to its end*" $message]
} -result {1 1}

test parse-6 {a ratio that is no number is refused} -body {
    list [catch {read_report [report metal2 nan]} message] \
        [string match "*cannot read the antenna ratio 'nan'*" $message]
} -result {1 1}

test parse-7 {a violation cut short is refused} -body {
    set text [report metal2 500 metal3 600]
    set text [string range $text 0 [expr {[string last "Gate rect" $text] - 1}]]
    list [catch {read_report $text} message] \
        [string match "*2 violations printed, 1 read*" $message]
} -result {1 1}

test worst-1 {the larger ratio wins when it comes last} -body {
    set violations [::rsdac::antenna::parse $progress [report metal2 500 metal3 3596.86]]
    dict get [::rsdac::antenna::worst $violations] ratio
} -result 3596.86

test worst-2 {the larger ratio wins when it comes first} -body {
    set violations [::rsdac::antenna::parse $progress [report metal3 3596.86 metal2 500]]
    dict get [::rsdac::antenna::worst $violations] ratio
} -result 3596.86

test worst-3 {an empty list has no worst} -body {
    list [catch {::rsdac::antenna::worst {}} message] $message
} -result {1 {no violation to rank}}

# Run the antenna check under Magic on a GDS file
# Gives the exit code and the check's own lines.
proc check_antenna {gds cell} {
    set pdk [kit_root]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::root layout check_antenna.tcl] $gds $cell <@ [open /dev/null] 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^(check_antenna: (net|antenna|cannot)|antenna clean)}]
    return [list $failed [join $lines \n]]
}

# Draw one of the small test layouts
proc small_layout {variant length} {
    set gds [fresh antenna_${variant}_$length.gds]
    set pdk [kit_root]
    exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
        [file join $::cases antenna_layout.tcl] $variant $length $gds \
        <@ [open /dev/null] >@ [open /dev/null w] 2>@1
    return $gds
}

# Work out a line's ratio by hand
# The met2 line is 0.5 um wide and 0.36 um thick in the kit's tech file,
# over one gate of 0.42 um by 0.15 um.
proc hand_ratio {length} {
    return [expr {2 * ($length + 0.5) * 0.36 / (0.42 * 0.15)}]
}

# Read the ratio that the check gives on its first violation
proc first_ratio {lines} {
    if {![regexp {ratio ([0-9.]+) over} $lines -> ratio]} {
        return none
    }
    return $ratio
}

test magic-1 {a 100 um met2 line on one minimum gate fails near its hand ratio} -body {
    lassign [check_antenna [small_layout line 100] antenna_case] status lines
    set ratio [first_ratio $lines]
    list $status [string match "*net SEL, plane metal2*antenna violation: 1 on 1 nets*" $lines] \
        [expr {abs($ratio / [hand_ratio 100] - 1) < 0.05}]
} -result {1 1 1}

test magic-2 {the same line with a diode passes} -body {
    lassign [check_antenna [small_layout diode 100] antenna_case] status lines
    list $status $lines
} -result {0 {antenna clean: no violation in antenna_case}}

test magic-3 {a line just past a ratio of 400 fails} -body {
    lassign [check_antenna [small_layout line 34.55] antenna_case] status lines
    set ratio [first_ratio $lines]
    list $status [expr {$ratio > 400 && $ratio < 402}]
} -result {1 1}

test magic-4 {a line just under a ratio of 400 passes} -body {
    lassign [check_antenna [small_layout line 34.45] antenna_case] status lines
    list $status $lines
} -result {0 {antenna clean: no violation in antenna_case}}

test magic-5 {a missing layout fails} -body {
    lassign [check_antenna [fresh absent.gds] rs_idac8] status lines
    list $status [string match "*cannot read the layout*missing or unreadable*" $lines]
} -result {1 1}

test magic-6 {a file that is no GDS fails} -body {
    lassign [check_antenna [scratch_file garbage.gds "not a layout\n"] rs_idac8] status lines
    list $status [string match "*cannot read the layout*" $lines]
} -result {1 1}

# Listed miss: Magic judges each net once, from one of its gates. A piece
# that meets the net's diode only on a higher metal passes when Magic
# starts from the other piece. signoff/pending lists this case.
test magic-7 {a line without a diode that meets one only on met3 fails} -constraints knownBug -body {
    lassign [check_antenna [small_layout split 100] antenna_case] status lines
    list $status [string match "*antenna violation*" $lines]
} -result {1 1}

cleanupTests
