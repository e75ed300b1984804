# Filter netlist and trim bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set filter [file join $root rsdac rs_sclpf_params.tcl]

# Write a variant of the filter's parameter file
# Each edit is a parameter name and its new value, or "" to drop the line.
proc filter_variant {name edits} {
    set fh [open $::filter r]
    set text [read $fh]
    close $fh
    foreach {param value} $edits {
        set pattern "(?n)^param $param \[^\n\]*\n"
        if {![regexp $pattern $text]} {
            error "the filter file has no parameter $param"
        }
        set line [expr {$value eq "" ? "" : "param $param $value\n"}]
        regsub $pattern $text $line text
    }
    return [scratch_file $name.tcl $text]
}

# Read the filter's cells from a folder into a dict of cell to text
proc filter_cells {folder} {
    set result {}
    foreach cell [::rsdac::netlist::cells rs_sclpf] {
        set fh [open [file join $folder $cell.spice] r]
        dict set result $cell [read $fh]
        close $fh
    }
    return $result
}

# Count the kit devices of a cell with every instance flattened
proc flat_devices {texts cell} {
    set count 0
    foreach line [split [dict get $texts $cell] \n] {
        if {![regexp {^X\S+ } $line]} {
            continue
        }
        set master [lindex $line end]
        if {[dict exists $texts $master]} {
            incr count [flat_devices $texts $master]
        } elseif {[regexp {sky130_fd_pr__\S+} $line]} {
            incr count
        }
    }
    return $count
}

# Write the figures of a trim run's log
# Every figure takes its value from the dict, or 1 where it names none.
proc trim_log {name values {extra {}}} {
    set text "Circuit: * trim run at tt, 1.2 v, 27 c\n$extra"
    foreach figure $::rsdac::sclpf::figures {
        set value [expr {[dict exists $values $figure] ? [dict get $values $figure] : 0.01}]
        append text "$figure = $value\n"
    }
    return [scratch_file $name $text]
}

# Read the committed report of the trim run at tt
proc committed_report {} {
    set result {}
    foreach {number line} [::rsdac::files::lines [file join $::root doc sclpf trim_tt_27c.txt] report] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set result $name $value
    }
    return $result
}

# The bank holds 63 units and C2 268, each one MIM, and each of the 13
# switches a transmission gate and its inverter, so 331 MIMs and 52 fets.
test filter-1 {the filter holds 409 kit devices and 345 instances} -body {
    set out [fresh filter]
    lassign [run netlist -block rs_sclpf -out $out] code
    set texts [filter_cells $out]
    list $code [flat_devices $texts rs_sclpf] \
        [regexp -all -line {^X} [dict get $texts rs_sclpf]] \
        [regexp -all -line {^X\S+ VOUT VSS rs_cap_unit$} [dict get $texts rs_sclpf]]
} -result {0 409 345 268}

test filter-2 {no ideal element and no m= stands in any filter cell} -body {
    set out [fresh filter_ideal]
    run netlist -block rs_sclpf -out $out
    set found {}
    dict for {cell text} [filter_cells $out] {
        foreach line [split $text \n] {
            if {$line eq "" || [string index $line 0] in {* .}} {
                continue
            }
            if {![regexp {^X} $line] || [regexp {\mm=} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

test filter-3 {every device line of the leaf cells names a kit model} -body {
    set out [fresh filter_models]
    run netlist -block rs_sclpf -out $out
    set texts [filter_cells $out]
    set models {}
    foreach cell {rs_cap_unit rs_trim_switch rs_phase_switch} {
        foreach line [split [dict get $texts $cell] \n] {
            if {[regexp {^X\S+ .* (\S+) w=} $line -> model]} {
                lappend models $model
            }
        }
    }
    lsort -unique $models
} -result {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}

test filter-4 {the filter's ports come in order, TRIM[10] first} -body {
    set out [fresh filter_ports]
    run netlist -block rs_sclpf -out $out
    regexp -line {^\.subckt rs_sclpf (.*)$} [dict get [filter_cells $out] rs_sclpf] -> ports
    set ports
} -result {VDD VSS VIN VOUT CLK TRIM[10] TRIM[9] TRIM[8] TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]}

test filter-5 {each component hangs its units on its own trim switch} -body {
    set out [fresh filter_bank]
    run netlist -block rs_sclpf -out $out
    set text [dict get [filter_cells $out] rs_sclpf]
    set counts {}
    for {set component 0} {$component < 11} {incr component} {
        lappend counts [regexp -all -line "^Xbank${component}_\[0-9\]+ bank$component VSS rs_cap_unit\$" $text]
    }
    list $counts [regexp -all -line {^Xtrim[0-9]+ plate bank[0-9]+ TRIM\[[0-9]+\] VDD VSS rs_trim_switch$} $text]
} -result {{1 2 4 7 13 26 1 2 4 1 2} 11}

test filter-6 {the phase switches move the plate between VIN and VOUT on the clock's phases} -body {
    set out [fresh filter_phase]
    run netlist -block rs_sclpf -out $out
    set text [dict get [filter_cells $out] rs_sclpf]
    list [regexp -line {^Xclock CLK phi1 phi2 VDD VSS rs_sclpf_clock$} $text] \
        [regexp -line {^Xphase1 VIN plate phi1 VDD VSS rs_phase_switch$} $text] \
        [regexp -line {^Xphase2 plate VOUT phi2 VDD VSS rs_phase_switch$} $text]
} -result {1 1 1}

test filter-7 {make writes the filter's netlist} -body {
    set output [exec make -C $root -n -B all 2>@1]
    string match "*rsdac netlist -block rs_sclpf -out build/netlist*" $output
} -result 1

test filter-rules-1 {a MIM side just under the capm minimum is refused} -body {
    set out [fresh filter_small]
    lassign [run netlist -block rs_sclpf -params [filter_variant small {unit_w 0.99}] -out $out] \
        code output
    list $code [string match "*C1: W = 0.99 um is below the cap_mim_m3_1 minimum of 1.0 um*" $output] \
        [file exists $out]
} -result {1 1 0}

test filter-rules-2 {a phase switch just under the kit's smallest width is refused} -body {
    lassign [run netlist -block rs_sclpf -params [filter_variant narrow {phase_n_w 0.41}] \
        -out [fresh filter_narrow]] code output
    list $code [string match "*MN: W = 0.41 um is below*0.42 um*" $output]
} -result {1 1}

test filter-rules-3 {a fractional C2 count is refused} -body {
    lassign [run netlist -block rs_sclpf -params [filter_variant half {c2_units 268.5}] \
        -out [fresh filter_half]] code output
    list $code [string match "*c2_units must be a whole number*" $output]
} -result {1 1}

test filter-rules-4 {a bank width other than the pins' is refused} -body {
    lassign [run netlist -block rs_sclpf -params [filter_variant wide {bank_bits 7}] \
        -out [fresh filter_wide]] code output
    list $code [string match "*bank_bits must be 6*" $output]
} -result {1 1}

test filter-rules-5 {a missing filter parameter is refused by name} -body {
    lassign [run netlist -block rs_sclpf -params [filter_variant missing {c2_units ""}] \
        -out [fresh filter_missing]] code output
    list $code [string match "*lacks parameter c2_units*" $output]
} -result {1 1}

test filter-rules-6 {a cell of the other block is refused} -body {
    lassign [run netlist -block rs_sclpf -cell rs_unit -out [fresh filter_other]] code output
    list $code [string match "*not a cell of rs_sclpf*" $output]
} -result {1 1}

test trim-read-1 {every figure of a whole log is read} -body {
    set result [::rsdac::sclpf::read_figures [trim_log whole.log {c2_ff 718.041}]]
    list [dict size $result] [dict get $result c2_ff]
} -result {31 718.041}

test trim-read-2 {a log without one figure is refused} -body {
    set path [trim_log cut.log {}]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regsub -line {^settle_two_pct = .*\n} $text "" text
    list [catch {::rsdac::sclpf::read_figures [scratch_file cut2.log $text]} message] \
        [string match "*lacks settle_two_pct*" $message]
} -result {1 1}

test trim-read-3 {a garbled figure is refused} -body {
    list [catch {::rsdac::sclpf::read_figures [trim_log garbled.log {a_mid 0.118x}]} message] \
        [string match "*a_mid = '0.118x' is not a plain number*" $message]
} -result {1 1}

test trim-read-4 {a log with an error line is refused} -body {
    set path [trim_log error.log {} "Error: no such vector out10\n"]
    list [catch {::rsdac::sclpf::read_figures $path} message] [string match "*the run reports*" $message]
} -result {1 1}

test trim-read-5 {a figure printed twice is refused} -body {
    set path [trim_log twice.log {} "c2_ff = 700\n"]
    list [catch {::rsdac::sclpf::read_figures $path} message] [string match "*prints c2_ff twice*" $message]
} -result {1 1}

test trim-read-6 {a missing log is refused} -body {
    list [catch {::rsdac::sclpf::read_figures [fresh absent.log]} message] \
        [string match "*is missing*" $message]
} -result {1 1}

# Errors just inside and just past 1 % on either side, at either code
foreach {name mid full expected} {
    mid_high_in 0.99 0.1 0 mid_high_out 1.01 0.1 1 mid_low_in -0.99 0.1 0 mid_low_out -1.01 0.1 1
    full_high_out 0.1 1.01 1 full_low_out 0.1 -1.01 1
} {
    test trim-judge-$name "a corner predicted $mid % and $full % from the transient" -body {
        catch {::rsdac::sclpf::judge [dict create fc_mid_err_pct $mid fc_full_err_pct $full \
            settle_one_pct 0.001 settle_two_pct 0.001]}
    } -result $expected
}

test trim-judge-worst {the worst error is found in either order} -body {
    list [::rsdac::sclpf::judge [dict create fc_mid_err_pct 0.5 fc_full_err_pct -0.9 \
            settle_one_pct 0.001 settle_two_pct 0.001]] \
        [::rsdac::sclpf::judge [dict create fc_mid_err_pct -0.9 fc_full_err_pct 0.5 \
            settle_one_pct 0.001 settle_two_pct 0.001]]
} -result {0.9 0.9}

foreach {name one two expected} {one_in 0.099 0.001 0 one_out 0.101 0.001 1 two_out 0.001 0.101 1
        negative -0.001 0.001 1} {
    test trim-settle-$name "phases settling to $one % and $two %" -body {
        catch {::rsdac::sclpf::judge [dict create fc_mid_err_pct 0.1 fc_full_err_pct 0.1 \
            settle_one_pct $one settle_two_pct $two]}
    } -result $expected
}

test trim-corner {a corner that the specification does not name is refused} -body {
    lassign [run trim -corner sf -folder [fresh trim_sf]] code output
    list $code [string match "*corner 'sf' is not known*" $output]
} -result {1 1}

# Write a read file of the trim run, one swept code a line
# Each line repeats its order before the assembly and before each of the
# four reads, as wrdata writes them.
proc reads_file {name orders} {
    set lines {}
    foreach order $orders {
        lappend lines "$order 5 $order 0.1 $order 0.2 $order 0.3 $order 0.4"
    }
    return [scratch_file $name [join $lines \n]\n]
}

test trim-reads-1 {a read file in order gives the assembly and four reads of each line} -body {
    ::rsdac::sclpf::read_reads [reads_file reads_order.txt {0 1}]
} -result {{5 0.1 0.2 0.3 0.4} {5 0.1 0.2 0.3 0.4}}

foreach {name order} {below 0 above 2} {
    test trim-reads-$name "a second line whose order lies $name its place is refused" -body {
        set path [reads_file reads_$name.txt [list 0 $order]]
        list [catch {::rsdac::sclpf::read_reads $path} message] $message
    } -match glob -result "1 {read file *reads_$name.txt line 2: order $order where 1 belongs}"
}

# Hand check of the committed report: a unit is 2 fF/um2 x (1 + 0.15 um)^2 =
# 2.645 fF by the kit's typical MIM parameters, and component 5 holds 25 units
# more than component 0. The corner at mid-code is fs / (2 pi) ln(1 + C1 / C2)
# with C1 the fixed term and components 1, 2 and 5.
test trim-report {the committed report against a hand calculation} -body {
    set r [committed_report]
    set unit [expr {([dict get $r c5_ff] - [dict get $r c0_ff]) / 25.0}]
    set c1 [expr {[dict get $r c_off_ff] + [dict get $r c1_ff] + [dict get $r c2_component_ff] \
        + [dict get $r c5_ff]}]
    set corner [expr {1000.0 / (2 * acos(-1)) * log(1 + $c1 / [dict get $r c2_ff])}]
    list [format %.3f $unit] [expr {abs($c1 - [dict get $r c1_mid_ff]) < 0.01}] \
        [expr {abs($corner / [dict get $r fc_mid_predicted_khz] - 1) < 1e-4}] \
        [expr {abs([dict get $r c2_ff] / (268 * $unit) - 1) < 0.005}]
} -result {2.645 1 1 1}

test trim-run {the trim bench at tt predicts both corners within 1 %} -body {
    set out [fresh trim_netlist]
    run netlist -block rs_sclpf -out $out
    lassign [run trim -netlist $out -folder [fresh trim_run] -out [fresh trim_run.txt]] code output
    list $code [string match "*predicted corners within*" $output]
} -result {0 1}

cleanupTests
