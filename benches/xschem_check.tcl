# rs_idac8 xschem testbench against the dc bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Read the arguments
# The reference folder is the --out folder of a signoff sim run of the dc
# bench on the schematic at tt and 27 C, which holds one run's log.
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/xschem_check.tcl NETLIST LOG REFERENCE_FOLDER"
    exit 1
}
lassign $argv netlist log reference

# Compare the testbench with the dc bench
set failed [catch {
    ::rsdac::views::check_bench_netlist $netlist rs_idac8 19
    puts "xschem_check: $netlist holds rs_idac8 on 19 nodes"
    set logs [glob -nocomplain -directory $reference -join spec dc * run.log]
    if {[llength $logs] != 1} {
        ::rsdac::refuse "$reference holds [llength $logs] dc run logs, not 1"
    }
    set bench [::rsdac::views::printed $log ifs_ua]
    set dc [::rsdac::views::printed [lindex $logs 0] ifs_ua]
    puts [format "xschem_check: full scale %.6f uA in the testbench, %.6f uA in the dc bench" \
        $bench $dc]
    set difference [::rsdac::views::compare_full_scale $bench $dc]
    puts [format "xschem_check: they differ by %+.5f %%, within %.2f %%" [expr {$difference * 100}] \
        [expr {$::rsdac::views::full_scale_tolerance * 100}]]
} message]
if {$failed} {
    puts stderr "xschem_check: $message"
    exit 1
}
