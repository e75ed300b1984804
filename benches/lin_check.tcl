# rs_idac8 lin cross-check against operating points

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Read the run's folder
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/lin_check.tcl RUN_FOLDER ?SETTINGS_FOLDER?"
    exit 1
}
set folder [file normalize [lindex $argv 0]]
if {![file isfile [file join $folder run.sp]]} {
    puts stderr "lin_check: $folder holds no run.sp"
    exit 1
}
set fh [open [file join $folder run.sp] r]
set deck [read $fh]
close $fh
set cut [string first "\nVdd vdd 0" $deck]
if {$cut < 0} {
    puts stderr "lin_check: $folder/run.sp holds no lin bench"
    exit 1
}
set result [::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]]
lassign [::rsdac::lin::components [::rsdac::lin::read_wave [file join $folder lin_wave.txt]]] off currents
lassign [::rsdac::lin::read_table [file join $folder lin_table.hex]] numbers
lassign [::rsdac::metrics::central 8 0.95] low high
set pair [dict get $result dnl_swept_code]
puts "lin_check: worst swept pair $pair, [expr {$pair + 1}]; ends $low, $high"

# List the patterns: every component alone, then the pair and the ends
set patterns [list off 0]
for {set k 0} {$k < 15} {incr k} {
    lappend patterns component$k [expr {1 << $k}]
}
foreach code [list $low $pair [expr {$pair + 1}] $high] {
    lappend patterns code$code [lindex $numbers $code]
}

# Write an operating point for each pattern, SEL held by sources
set text [string range $deck 0 $cut]
append text "Vdd vdd 0 {vdd}\nVvss vss 0 0\nVout iout 0 0.6\n"
append text "Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))\n"
set selects {}
for {set bit 14} {$bit >= 0} {incr bit -1} {
    lappend selects sel$bit
    append text "Vsel$bit sel$bit 0 0\n"
}
append text "Xdut vdd vss iref iout [join $selects] rs_idac8\n.control\n"
foreach {name number} $patterns {
    for {set bit 0} {$bit < 15} {incr bit} {
        append text "alter Vsel$bit dc = [expr {($number >> $bit) & 1 ? {{vdd}} : 0}]\n"
    }
    append text "op\nlet $name = -i(vout)\nprint $name\n"
}
append text ".endc\n.end\n"
set fh [open [file join $folder lin_check.sp] w]
puts -nonewline $fh $text
close $fh
puts "lin_check: running [expr {[llength $patterns] / 2}] operating points"

# Run them under the run's own start-up file
# signoff's runs read a .spiceinit from its spice folder as their home, and
# the mismatch that ngspice draws depends on the settings there. A second
# argument names that folder for a run copied elsewhere.
set home [file join [file dirname [file dirname [file dirname $folder]]] spice]
if {[llength $argv] == 2} {
    set home [file normalize [lindex $argv 1]]
}
if {![file exists [file join $home .spiceinit]]} {
    puts stderr "lin_check: no .spiceinit in $home, so the run's settings are unknown"
    exit 1
}
set output [exec env HOME=$home sh -c "cd [list $folder] && ngspice -b lin_check.sp 2>&1"]
set op {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set op $name $value
    }
}
foreach {name number} $patterns {
    if {![dict exists $op $name]} {
        puts stderr "lin_check: the operating point of $name printed nothing"
        exit 1
    }
}

# Compare the components, in LSB of the run's end points
set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 255]]
set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
set worst 0.0
for {set k 0} {$k < 15} {incr k} {
    set difference [expr {([lindex $currents $k] - ([dict get $op component$k] - [dict get $op off])) / $lsb}]
    puts [format "lin_check: component %2d: lin %.6e A, operating point %.6e A, %+.4f LSB" $k \
        [lindex $currents $k] [expr {[dict get $op component$k] - [dict get $op off]}] $difference]
    set worst [expr {max($worst, abs($difference))}]
}
puts [format "lin_check: largest component difference %.4f LSB" $worst]

# Compare the DNL of the pair
set op_lsb [expr {([dict get $op code$high] - [dict get $op code$low]) / ($high - $low)}]
set op_dnl [expr {abs(([dict get $op code[expr {$pair + 1}]] - [dict get $op code$pair]) / $op_lsb - 1.0)}]
puts [format "lin_check: |DNL| at %d: lin %.4f LSB, operating points %.4f LSB" $pair \
    [dict get $result dnl_swept_lsb] $op_dnl]
