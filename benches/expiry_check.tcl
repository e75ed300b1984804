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
puts [format "expiry_check: table made at %s C, used at %s C: predicted |DNL| %.4f LSB at %d, %d" \
    $made $used [dict get $result dnl_max] $pair [expr {$pair + 1}]]

# List the patterns
set patterns [::rsdac::lin::check_patterns $numbers $pair]

# Solve them at the second temperature under the run's own start-up file
set header [string range $deck 0 $cut]
regsub -line {^\.temp \S+$} $header ".temp $used" header
set home [expr {[llength $argv] == 4 ? [file normalize [lindex $argv 3]] : ""}]
puts "expiry_check: running [expr {[llength $patterns] / 2}] operating points at $used C"
if {[catch {::rsdac::lin::operating_points $folder expiry_check $header $patterns $home} op]} {
    puts stderr "expiry_check: $op"
    exit 1
}

# Compare the components, in LSB of the predicted end points
set compared [::rsdac::lin::compare_points $op $used_currents [dict get $result lsb] $pair]
set k 0
foreach current $used_currents point [dict get $compared points] difference [dict get $compared differences] {
    puts [format "expiry_check: component %2d: sweep %.6e A, operating point %.6e A, %+.4f LSB" $k \
        $current $point $difference]
    incr k
}
puts [format "expiry_check: largest component difference %.4f LSB" [dict get $compared worst]]

# Compare the DNL of the pair
puts [format "expiry_check: |DNL| at %d: predicted %.4f LSB, operating points %.4f LSB" $pair \
    [dict get $result dnl_max] [dict get $compared dnl]]
