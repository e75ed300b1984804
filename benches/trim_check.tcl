# rs_sclpf trim cross-check against a separate transient

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Check three codes, each over ten transfers of one run
# The check reads VOUT after 2, 6 and 10 transfers of a step from 0.1 V to
# 0.3 V, as the one-corner bench does, at 1 ns steps and a tolerance of
# 1e-6, so it shares neither the bench's method nor its tolerance.
set codes {64 128 192}
set limit_pct 1.0

# Tell a finite number from what ngspice printed
proc finite {value} {
    expr {[regexp $::rsdac::files::number $value] && abs(double($value)) <= 1e300}
}

# Read the run's folder
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/trim_check.tcl RUN_FOLDER ?SETTINGS_FOLDER?"
    exit 1
}
set folder [file normalize [lindex $argv 0]]
set home [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
if {![file isdirectory $folder]} {
    puts stderr "trim_check: there is no folder $folder"
    exit 1
}
if {![file isfile [file join $folder run.sp]]} {
    puts stderr "trim_check: $folder holds no run.sp"
    exit 1
}
if {[catch {
    set result [::rsdac::sclpf::judge_run $folder]
    set caps [::rsdac::sclpf::transfer_fixed [::rsdac::sclpf::capacitances \
        [::rsdac::sclpf::read_states [file join $folder trim_states.txt]]] \
        [::rsdac::sclpf::fixed_corner [file join $folder trim_fixed.txt]]]
    lassign [::rsdac::sclpf::read_table [file join $folder trim_table.txt]] numbers
    set plates [::rsdac::sclpf::read_states [file join $folder trim_states.txt]]
} message]} {
    puts stderr "trim_check: $message"
    exit 1
}
set fh [open [file join $folder run.sp] r]
set deck [read $fh]
close $fh
set start [string first "\nVdd vdd 0" $deck]
set stop [string first "\n.control" $deck]
if {$start < 0 || $stop < $start} {
    puts stderr "trim_check: $folder/run.sp holds no trim bench"
    exit 1
}

# Step the input in the gap before the second phase 1
set circuit [string range $deck $start $stop]
if {![regsub -line {^Vin vin 0 .*$} $circuit \
        "Vin vin 0 dc 0.2 ac 1 pwl(0 0.1 975n 0.1 976n 0.3)" circuit]} {
    puts stderr "trim_check: the bench has no Vin line"
    exit 1
}

# Write the control
# The ac states come first, so that the check can tell that it drew the
# run's own sample.
set control {
.control
let plate_ff = vector(14)
let step = 0
while step < 14
  alter vstate dc = step
  ac lin 1 100k 100k
  let plate_ff[step] = -imag(i(vin)) / (2 * pi * 100k) * 1e15
  let step = step + 1
end
setplot const
print plate_ff
alter vstate dc = -1
option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-10
}
foreach code $codes {
    append control "alter vassembly dc = [lindex $numbers $code]\n" \
        "tran 1n 12u 0 1n\n" \
        "meas tran out2 find v(vout) at=2.965u\n" \
        "meas tran out6 find v(vout) at=6.965u\n" \
        "meas tran out10 find v(vout) at=10.965u\n" \
        "let check$code = -1e6 / (2 * pi * 4) * ln((out10 - out6) / (out6 - out2))\n" \
        "print check$code\n"
}
append control ".endc\n.end\n"

# Run it under the run's own start-up file
puts "trim_check: running codes [join $codes {, }] of $folder"
if {[catch {::rsdac::lin::run_deck $folder trim_check \
        "[string range $deck 0 $start]$circuit$control" $home} output]} {
    puts stderr "trim_check: $output"
    exit 1
}

# Hold the ac states to the run's
set found {}
foreach line [split $output \n] {
    if {[regexp {^(\d+)\s+(\S+)\s*$} $line -> index value]} {
        dict set found $index $value
    }
}
set worst 0.0
for {set state 0} {$state < 14} {incr state} {
    if {![dict exists $found $state]} {
        puts stderr "trim_check: the check printed no state $state"
        exit 1
    }
    if {![finite [dict get $found $state]]} {
        puts stderr "trim_check: the check printed '[dict get $found $state]' for state $state,\
            not a finite number"
        exit 1
    }
    set difference [expr {abs([dict get $found $state] / [lindex $plates $state] - 1)}]
    set worst [expr {max($worst, $difference)}]
}
puts [format "trim_check: ac states within %.2g of the run's, so the sample is the same" $worst]
if {$worst > 1e-6} {
    puts stderr "trim_check: the states differ from the run's, so the check drew another sample"
    exit 1
}

# Compare the table's corners with the check's
set nominal [::rsdac::sclpf::nominal $caps]
set corners [::rsdac::sclpf::predicted $caps $numbers]
set failed {}
foreach code $codes {
    if {![regexp -line "^check$code = (\\S+)\$" $output -> measured]} {
        puts stderr "trim_check: the check printed no corner for code $code"
        exit 1
    }
    if {![finite $measured]} {
        puts stderr "trim_check: the check printed '$measured' for code $code, not a finite number"
        exit 1
    }
    set table [lindex $corners $code]
    set difference [expr {($measured - $table) / $nominal * 100}]
    puts [format "trim_check: code %d, assembly %d: table %.4f kHz, transient %.4f kHz,\
        %+.3f %% of the nominal %.4f kHz" $code [lindex $numbers $code] [expr {$table / 1000}] \
        [expr {$measured / 1000}] $difference [expr {$nominal / 1000}]]
    if {abs($difference) > $limit_pct} {
        lappend failed [format "code %d at %+.3f %%" $code $difference]
    }
}
if {[llength $failed]} {
    puts stderr [format "trim_check: %s of the nominal corner from the table's, past the limit\
        of %g %%" [join $failed {, }] $limit_pct]
    exit 1
}
puts [format "trim_check: the run's own figures: superposition %.4f %%, step %.4f %%" \
    [dict get $result superposition_pct] [dict get $result step_pct]]
