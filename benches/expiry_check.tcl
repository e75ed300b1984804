# rs_idac8 table expiry cross-check against operating points

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Read the run's folder
if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: tclsh benches/expiry_check.tcl RUN_FOLDER MADE_C USED_C ?SETTINGS_FOLDER?"
    exit 1
}
lassign $argv folder made used
set folder [file normalize $folder]
if {![file isfile [file join $folder run.sp]]} {
    puts stderr "expiry_check: $folder holds no run.sp"
    exit 1
}
set fh [open [file join $folder run.sp] r]
set deck [read $fh]
close $fh
set cut [string first "\nVdd vdd 0" $deck]
if {$cut < 0 || ![regexp -line {^\.temp \S+$} $deck]} {
    puts stderr "expiry_check: $folder/run.sp holds no expiry bench"
    exit 1
}
if {[catch {::rsdac::expiry::read_states [file join $folder $::rsdac::expiry::states_file]} blocks]} {
    puts stderr "expiry_check: $blocks"
    exit 1
}
set found {}
foreach temperature [list $made $used] {
    set index [lsearch -exact -real [lmap block $blocks {lindex $block 0}] $temperature]
    if {$index < 0} {
        puts stderr "expiry_check: the sweep holds no temperature $temperature"
        exit 1
    }
    lappend found [::rsdac::expiry::components [lindex $blocks $index 1]]
}
lassign $found made_currents used_currents

# Calibrate at the first temperature and predict at the second
set bits $::rsdac::expiry::bits
set weights [::rsdac::study::scale $made_currents $bits]
set numbers [::rsdac::calibrate::assemblies $weights $bits $bits $::rsdac::expiry::criterion \
    $::rsdac::expiry::candidates]
set levels [::rsdac::lin::predicted $used_currents $numbers]
set result [::rsdac::metrics::linearity $levels $bits $::rsdac::expiry::delta]
set pair [dict get $result dnl_max_code]
lassign [::rsdac::metrics::central $bits $::rsdac::expiry::delta] low high
puts [format "expiry_check: table made at %s C, used at %s C: predicted |DNL| %.4f LSB at %d, %d" \
    $made $used [dict get $result dnl_max] $pair [expr {$pair + 1}]]

# List the patterns: every component alone, then the pair and the ends
set patterns [list off 0]
for {set k 0} {$k < 15} {incr k} {
    lappend patterns component$k [expr {1 << $k}]
}
foreach code [list $low $pair [expr {$pair + 1}] $high] {
    lappend patterns code$code [lindex $numbers $code]
}

# Write an operating point for each pattern at the second temperature
set text [string range $deck 0 $cut]
regsub -line {^\.temp \S+$} $text ".temp $used" text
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
set fh [open [file join $folder expiry_check.sp] w]
puts -nonewline $fh $text
close $fh
puts "expiry_check: running [expr {[llength $patterns] / 2}] operating points at $used C"

# Run them under the run's own start-up file
# signoff's runs read a .spiceinit from its spice folder as their home, and
# the mismatch that ngspice draws depends on the settings there.
set home [file join [file dirname [file dirname [file dirname $folder]]] spice]
if {[llength $argv] == 4} {
    set home [file normalize [lindex $argv 3]]
}
if {![file exists [file join $home .spiceinit]]} {
    puts stderr "expiry_check: no .spiceinit in $home, so the run's settings are unknown"
    exit 1
}
set output [exec env HOME=$home sh -c "cd [list $folder] && ngspice -b expiry_check.sp 2>&1"]
set op {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set op $name $value
    }
}
foreach {name number} $patterns {
    if {![dict exists $op $name]} {
        puts stderr "expiry_check: the operating point of $name printed nothing"
        exit 1
    }
}

# Compare the components, in LSB of the predicted end points
set lsb [dict get $result lsb]
set worst 0.0
for {set k 0} {$k < 15} {incr k} {
    set point [expr {[dict get $op component$k] - [dict get $op off]}]
    set difference [expr {([lindex $used_currents $k] - $point) / $lsb}]
    puts [format "expiry_check: component %2d: sweep %.6e A, operating point %.6e A, %+.4f LSB" \
        $k [lindex $used_currents $k] $point $difference]
    set worst [expr {max($worst, abs($difference))}]
}
puts [format "expiry_check: largest component difference %.4f LSB" $worst]

# Compare the DNL of the pair
set op_lsb [expr {([dict get $op code$high] - [dict get $op code$low]) / ($high - $low)}]
set op_dnl [expr {abs(([dict get $op code[expr {$pair + 1}]] - [dict get $op code$pair]) / $op_lsb - 1.0)}]
puts [format "expiry_check: |DNL| at %d: predicted %.4f LSB, operating points %.4f LSB" $pair \
    [dict get $result dnl_max] $op_dnl]
