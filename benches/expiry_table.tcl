# rs_idac8 table expiry summary over a run's samples

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/expiry_table.tcl EXPIRY_RUNS_FOLDER"
    exit 1
}
set folders [lsort -dictionary [glob -nocomplain -type d [file join [lindex $argv 0] *]]]
if {![llength $folders]} {
    puts stderr "expiry_table: [lindex $argv 0] holds no run folders"
    exit 1
}

# Gather the worst table at each change of temperature
set worst {}
set failing {}
foreach folder $folders {
    set path [file join $folder expiry_matrix.txt]
    if {![file isfile $path]} {
        puts stderr "expiry_table: $folder holds no expiry_matrix.txt"
        exit 1
    }
    set fh [open $path r]
    set lines [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set used [lrange [lindex $lines 0] 1 end]
    set broken {}
    foreach line [lrange $lines 1 end] {
        set made [lindex $line 0]
        foreach temperature $used dnl [lrange $line 1 end] {
            if {![string is double -strict $dnl] || ![string is double -strict $temperature]} {
                puts stderr "expiry_table: $path holds '$line', which is no row of numbers"
                exit 1
            }
            set change [format %.1f [expr {abs($temperature - $made)}]]
            if {![dict exists $worst $change] || $dnl > [lindex [dict get $worst $change] 0]} {
                dict set worst $change [list $dnl [file tail $folder] $made $temperature]
            }
            if {$dnl > 0.5} {
                dict set broken $change 1
            }
        }
    }
    foreach change [dict keys $broken] {
        dict incr failing $change
    }
}

# Print the table
puts "| change of temperature | largest \\|DNL\\| | where, made and used | samples past 0.5 LSB |"
puts "|---|---|---|---|"
foreach change [lsort -real [dict keys $worst]] {
    lassign [dict get $worst $change] dnl where made used
    set count [expr {[dict exists $failing $change] ? [dict get $failing $change] : 0}]
    puts [format "| %s C | %.4f LSB | %s, %s C to %s C | %d of %d |" $change $dnl \
        [string map {_ " "} $where] $made $used $count [llength $folders]]
}
