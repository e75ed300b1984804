# rs_idac8 table expiry summary over a run's samples

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/expiry_table.tcl EXPIRY_RUNS_FOLDER"
    exit 1
}

# Gather the worst table at each change of temperature
if {[catch {::rsdac::expiry::table [lindex $argv 0]} result options]} {
    if {[lrange [dict get $options -errorcode] 0 1] ne {RSDAC REFUSED}} {
        return -options $options $result
    }
    puts stderr "expiry_table: $result"
    exit 1
}
lassign $result runs rows

# Print the table
puts "| change of temperature | largest \\|DNL\\| | where, made and used | samples past 0.5 LSB |"
puts "|---|---|---|---|"
foreach row $rows {
    puts [format "| %s C | %.4f LSB | %s, %s C to %s C | %d of %d |" [dict get $row change] \
        [dict get $row dnl] [string map {_ " "} [dict get $row run]] [dict get $row made] \
        [dict get $row used] [dict get $row failing] $runs]
}
