# rs_idac8 settling cross-check against the VBC time constant

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Allow the tail 25 % either side of C / g
# The estimate holds each gate with its source and drain still, and the
# recorded tails lie 3 % to 16 % above it. The bound leaves room for the
# corners and samples not yet recorded, and a factor of 2 either way fails.
set bound_pct 25.0

# Read the run's folder
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh benches/settle_check.tcl RUN_FOLDER ?SETTINGS_FOLDER?"
    exit 1
}
set folder [file normalize [lindex $argv 0]]
if {![file isfile [file join $folder run.sp]]} {
    puts stderr "settle_check: $folder holds no run.sp"
    exit 1
}
set fh [open [file join $folder run.sp] r]
set deck [read $fh]
close $fh
set cut [string first "\nVdd vdd 0" $deck]
if {$cut < 0 || ![string match "*settle-calibrate*" $deck]} {
    puts stderr "settle_check: $folder/run.sp holds no settling bench"
    exit 1
}

# Fit the tail of the step from code 127 to 128
# Between 1 us and 2 us after the edge the output follows VBC back to its
# level, after the SEL edges' own transient has gone.
set path [file join $folder $::rsdac::settle::wave_file]
if {[catch {
    set result [::rsdac::settle::judge_run $folder $path]
    lassign [::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 127 128 1e-6 2e-6] \
        early late tail
} message]} {
    puts stderr "settle_check: $message"
    exit 1
}
puts [format "settle_check: step 127 to 128 enters 0.1 LSB at %.3f us" \
    [dict get $result settle_127_128_tenth_us]]
puts [format "settle_check: its error is %.4f LSB at 1 us and %.4f LSB at 2 us, a time constant\
    of %.3f us" $early $late [expr {$tail * 1e6}]]

# Count the units of code 128's assembly
lassign [::rsdac::lin::read_table [file join $folder $::rsdac::lin::table_file]] numbers
set number [lindex $numbers 128]
set weights [::rsdac::weights::nominal un 8]
set on 0
set on_component -1
set off_component -1
for {set k 0} {$k < [llength $weights]} {incr k} {
    if {($number >> $k) & 1} {
        incr on [lindex $weights $k]
        set on_component $k
    } else {
        set off_component $k
    }
}
set off [expr {255 - $on}]
puts "settle_check: code 128 takes $on units, and $off are off"

# Sum the extracted wiring on VBC
set fh [open [file join $folder cells.spice] r]
set wiring 0.0
foreach line [split [read $fh] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase c* [lindex $words 0]] && [llength $words] >= 4
            && "vbc" in [string tolower [lrange $words 1 2]]} {
        set wiring [expr {$wiring + [lindex $words 3]}]
    }
}
close $fh

# Write an operating point of the schematic at code 128 without mismatch
# The run's header brings the corner, the temperature and the supply; its
# extracted cells give way to the schematic netlists, whose device names the
# print lines reach.
set header [string range $deck 0 $cut]
regsub -line {^\.param MC_MM_SWITCH=1$} $header {.param MC_MM_SWITCH=0} header
set includes ""
foreach cell {rs_unit rs_unit_dummy rs_ref rs_vbc rs_idac8} {
    append includes ".include [file join $root build netlist $cell.spice]\n"
}
if {![regsub -line {^\.include cells\.spice$} $header [string trimright $includes] header]} {
    puts stderr "settle_check: $folder/run.sp includes no cells.spice"
    exit 1
}
set text $header
append text "Vdd vdd 0 {vdd}\nVvss vss 0 0\nVout iout 0 0.6\n"
append text "Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))\n"
set selects {}
for {set bit 14} {$bit >= 0} {incr bit -1} {
    lappend selects sel$bit
    append text "Vsel$bit sel$bit 0 [expr {($number >> $bit) & 1 ? {{vdd}} : 0}]\n"
}
append text "Xdut vdd vss iref iout [join $selects] rs_idac8\n.control\nop\n"
set lvt msky130_fd_pr__nfet_01v8_lvt
set figures [list \
    diode_gm @m.xdut.xvbc.xmd.msky130_fd_pr__nfet_01v8\[gm\] \
    diode_gds @m.xdut.xvbc.xmd.msky130_fd_pr__nfet_01v8\[gds\] \
    diode_cgg @m.xdut.xvbc.xmd.msky130_fd_pr__nfet_01v8\[cgg\] \
    feed_gds @m.xdut.xvbc.xmp2.msky130_fd_pr__pfet_01v8\[gds\] \
    on_cgg @m.xdut.xc${on_component}_1.xm2.$lvt\[cgg\] \
    on_qg @m.xdut.xc${on_component}_1.xm2.$lvt\[qg\] \
    off_cgg @m.xdut.xc${off_component}_1.xm2.$lvt\[cgg\] \
    off_qg @m.xdut.xc${off_component}_1.xm2.$lvt\[qg\] \
    reference_cgg @m.xdut.xr0.xmc.$lvt\[cgg\] \
    vbc v(xdut.vbc)]
foreach {name vector} $figures {
    append text "let $name = $vector\nprint $name\n"
}
append text ".endc\n.end\n"

# Run it and read every figure
set home [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
puts "settle_check: running the schematic's operating point at code 128"
if {[catch {::rsdac::lin::run_deck $folder settle_check $text $home} output]} {
    puts stderr "settle_check: $output"
    exit 1
}
set op {}
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set op $name $value
    }
}
foreach {name vector} $figures {
    if {![dict exists $op $name]} {
        puts stderr "settle_check: the operating point printed no $name"
        exit 1
    }
    set value [dict get $op $name]
    if {![regexp $::rsdac::files::number $value] || abs(double($value)) > 1e300} {
        puts stderr "settle_check: the operating point printed $name = '$value', not a finite number"
        exit 1
    }
}

# Estimate the time constant
# VBC sees the conductance of its diode and feed, and the gates of every
# cascode with their sources and drains held, the reference cascodes', the
# diode's own and the wiring.
dict with op {}
set conductance [expr {$diode_gm + $diode_gds + $feed_gds}]
set gates [expr {$on * $on_cgg + $off * $off_cgg}]
set capacitance [expr {$gates + 10 * $reference_cgg + $diode_cgg + $wiring}]
if {$conductance <= 0 || $capacitance <= 0} {
    puts stderr [format "settle_check: C = %.4g F and g = %.4g S give no time constant" \
        $capacitance $conductance]
    exit 1
}
set hand [expr {$capacitance / $conductance}]
puts [format "settle_check: VBC %.4f V; diode gm %.3f uS, gds %.4f uS, feed gds %.4f uS" $vbc \
    [expr {$diode_gm * 1e6}] [expr {$diode_gds * 1e6}] [expr {$feed_gds * 1e6}]]
puts [format "settle_check: cascode gate on %.3f fF (%.3f fC), off %.3f fF (%.3f fC); reference\
    cascode %.3f fF; diode %.3f fF; wiring %.1f fF" [expr {$on_cgg * 1e15}] [expr {$on_qg * 1e15}] \
    [expr {$off_cgg * 1e15}] [expr {$off_qg * 1e15}] [expr {$reference_cgg * 1e15}] \
    [expr {$diode_cgg * 1e15}] [expr {$wiring * 1e15}]]
puts [format "settle_check: the 117-unit component moves %.1f fC of cascode gate charge" \
    [expr {117 * ($off_qg - $on_qg) * 1e15}]]
puts [format "settle_check: C = %.3f pF, g = %.3f uS, C / g = %.3f us against the tail's %.3f us" \
    [expr {$capacitance * 1e12}] [expr {$conductance * 1e6}] [expr {$hand * 1e6}] \
    [expr {$tail * 1e6}]]

# Hold the tail to the estimate
set deviation [expr {($tail / $hand - 1) * 100}]
set side [expr {$deviation < 0 ? "below" : "above"}]
if {abs($deviation) > $bound_pct} {
    puts stderr [format "settle_check: the tail's %.3f us lies %.2f %% %s the hand C / g of\
        %.3f us, past the bound of %g %%" [expr {$tail * 1e6}] [expr {abs($deviation)}] $side \
        [expr {$hand * 1e6}] $bound_pct]
    exit 1
}
puts [format "settle_check: the tail lies %.2f %% %s the hand C / g, within %g %%" \
    [expr {abs($deviation)}] $side $bound_pct]
