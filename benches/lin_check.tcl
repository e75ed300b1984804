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
lassign [::rsdac::lin::components [::rsdac::lin::read_states [file join $folder lin_states.txt]]] off currents
lassign [::rsdac::lin::read_table [file join $folder lin_table.hex]] numbers
lassign [::rsdac::metrics::central 8 0.95] low high
set pair [dict get $result dnl_swept_code]
puts "lin_check: worst swept pair $pair, [expr {$pair + 1}]; ends $low, $high"

# List the patterns
set patterns [::rsdac::lin::check_patterns $numbers $pair]

# Solve them under the run's own start-up file
# A second argument names the folder of that file for a run copied
# elsewhere.
set header [string range $deck 0 $cut]
set home [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
puts "lin_check: running [expr {[llength $patterns] / 2}] operating points"
if {[catch {::rsdac::lin::operating_points $folder lin_check $header $patterns $home} op]} {
    puts stderr "lin_check: $op"
    exit 1
}

# Compare the components, in LSB of the run's end points
set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 255]]
set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
set compared [::rsdac::lin::compare_points $op $currents $lsb $pair]
set k 0
foreach current $currents point [dict get $compared points] difference [dict get $compared differences] {
    puts [format "lin_check: component %2d: lin %.6e A, operating point %.6e A, %+.4f LSB" $k \
        $current $point $difference]
    incr k
}
puts [format "lin_check: largest component difference %.4f LSB" [dict get $compared worst]]

# Compare the DNL of the pair
puts [format "lin_check: |DNL| at %d: lin %.4f LSB, operating points %.4f LSB" $pair \
    [dict get $result dnl_swept_lsb] [dict get $compared dnl]]
