# Filter trim bench runner

namespace eval ::rsdac::sclpf {
    # Name the figures that the trim bench must print
    variable figures {
        vin_side_ff c_off_ff c0_ff c1_ff c2_component_ff c3_ff c4_ff c5_ff c6_ff c7_ff c8_ff
        c9_ff c10_ff c2_ff c1_mid_ff c1_full_ff a_mid a_full fc_mid_khz fc_mid_predicted_khz
        fc_mid_err_pct fc_full_khz fc_full_predicted_khz fc_full_err_pct fs_over_fc_mid
        settle_one_pct settle_two_pct switch_kohm_0v1 switch_kohm_0v2 switch_kohm_0v3
        switch_kohm_0v6
    }

    # Bound the prediction's error and the settling of one phase, in percent
    variable predicted_limit_pct 1.0
    variable settle_limit_pct 0.1

    # List the kit's model files, in the order that signoff loads them
    # @ stands for the process corner, @R for the resistor and @C for the
    # capacitor corner's parameter files, and @RC for the rescap pair.
    variable models {
        continuous/parameters_fet_@.spice continuous/parameters_res_@R.spice
        continuous/parameters_cap_@C.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/@.spice
        corners/@/specialized_cells.spice rescap/@RC.spice rescap/@RC__lin.spice
    }

    # Give each corner of the specification its files and supply
    variable corners {
        tt {res nom cap nom rescap res_typical__cap_typical vdd 1.2}
        ss {res high cap high rescap res_high__cap_high vdd 1.14}
        ff {res low cap low rescap res_low__cap_low vdd 1.26}
    }

    # Set ngspice up as signoff's runs are
    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa"
    }
}

# Write the deck of one run
# The bench's own title gives way to the run's, and the filter's schematic
# cells come in ahead of the bench, as signoff places them.
proc ::rsdac::sclpf::deck {bench netlists corner temp} {
    variable models
    variable corners
    set kit [::rsdac::pelgrom::kit]
    if {![dict exists $corners $corner]} {
        ::rsdac::refuse "corner '$corner' is not known; the corners are\
            [join [dict keys $corners] {, }]"
    }
    if {![string is double -strict $temp]} {
        ::rsdac::refuse "-temp must be a number, not '$temp'"
    }
    if {![file isfile $bench]} {
        ::rsdac::refuse "bench $bench is missing"
    }
    set entry [dict get $corners $corner]
    set vdd [dict get $entry vdd]
    set lines [list "* trim run at $corner, $vdd V, $temp C" ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file $models {
        set file [string map [list @RC [dict get $entry rescap] @R [dict get $entry res] \
            @C [dict get $entry cap] @ $corner] $file]
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    foreach cell [::rsdac::netlist::cells rs_sclpf] {
        set path [file normalize [file join $netlists $cell.spice]]
        if {![file isfile $path]} {
            ::rsdac::refuse "netlist $path is missing; run make netlist first"
        }
        lappend lines ".include $path"
    }
    set fh [open $bench r]
    set text [read $fh]
    close $fh
    return [join $lines \n]\n[join [lrange [split $text \n] 1 end] \n]
}

# Run the deck in its folder
# ngspice reads the start-up file that is written beside the deck, and a
# run that stops with an error fails.
proc ::rsdac::sclpf::run {folder text} {
    variable startup
    file mkdir $folder
    ::rsdac::study::write_file [file join $folder run.sp] $text
    ::rsdac::study::write_file [file join $folder .spiceinit] [join $startup \n]\n
    set log [file join $folder run.log]
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set failed [catch {exec ngspice -b -o $log [file join $folder run.sp] 2>@1} message]
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$failed} {
        ::rsdac::refuse "ngspice failed on [file join $folder run.sp]: $message"
    }
    return $log
}

# Read the printed figures of a run's log
# Every figure of the bench must be printed once as a plain number, and a
# log with an error line, or a measure that failed, is refused whole.
proc ::rsdac::sclpf::read_figures {path} {
    variable figures
    if {![file isfile $path]} {
        ::rsdac::refuse "log $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|^error:|simulation\(s\) aborted|failed!$} $line]} {
            ::rsdac::refuse "$path: the run reports '[string trim $line]'"
        }
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $result $name]} {
            ::rsdac::refuse "$path prints $name twice"
        }
        if {![regexp $::rsdac::files::number $value]} {
            ::rsdac::refuse "$path: $name = '$value' is not a plain number"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            ::rsdac::refuse "$path lacks $name; the run did not finish"
        }
    }
    return $result
}

# Judge a run's figures
# Each code's predicted corner must lie within the limit of the measured
# one, on either side, and each phase must settle within its limit. Gives
# the worst prediction error.
proc ::rsdac::sclpf::judge {result} {
    variable predicted_limit_pct
    variable settle_limit_pct
    set worst 0.0
    foreach code {mid full} {
        set error [dict get $result fc_${code}_err_pct]
        if {abs($error) > $predicted_limit_pct} {
            ::rsdac::refuse [format "the corner at the %s code is predicted %+.3f %% from the\
                transient, outside %s %%" $code $error $predicted_limit_pct]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    foreach phase {one two} {
        set settle [dict get $result settle_${phase}_pct]
        if {$settle < 0 || $settle > $settle_limit_pct} {
            ::rsdac::refuse [format "phase %s settles to %.4g %% of its step, not within %s %%" \
                $phase $settle $settle_limit_pct]
        }
    }
    return $worst
}

namespace eval ::rsdac::sclpf {
    # Set the clock and the calibration
    # The bank is the UN set at N0 = 6, calibrated at Nk = 8 against corners
    # uniform from every component off to every component on.
    variable clock_hz 1e6
    variable bank_bits 6
    variable resolution 8
    variable delta 0.95

    # Set the sweep rule
    # Each swept code costs two transients of 2 us, about 0.1 s, so four
    # pairs keep a run near 2.4 s.
    variable pairs 4

    # Count the states of the ac runs
    # State 0 has every component off, state k + 1 component k alone, state
    # 12 adds C2 and state 13 leaves only the phase-1 switch's input side.
    variable states 14

    # Name the run's files
    variable states_file trim_states.txt
    variable components_file trim_components.txt
    variable table_file trim_table.txt
    variable stamp_file trim_table.stamp
    variable sequence_file trim_sequence.txt
    variable sweep_file trim_sweep.raw
    variable fixed_file trim_fixed.txt
    variable reads_file trim_reads.txt

    # Count the transfers between the reads of a run
    variable transfers 2
}

# Read the plate capacitances that the ac runs wrote
# Each line holds a state and the capacitance in fF, states 0 to 13 in order.
proc ::rsdac::sclpf::read_states {path} {
    variable states
    return [::rsdac::files::state_values $path $states "a capacitance"]
}

# Give the capacitances of the states in fF
# Each component and C2 is its state less state 0. The ac fixed term is
# state 0 less state 13, the phase-1 switch's input side, which never shares
# its charge with C2. Every capacitance must lie above zero.
proc ::rsdac::sclpf::capacitances {plates} {
    set all_off [lindex $plates 0]
    set components [lmap plate [lrange $plates 1 11] {expr {$plate - $all_off}}]
    set result [dict create fixed_ac [expr {$all_off - [lindex $plates 13]}] \
        c2 [expr {[lindex $plates 12] - $all_off}] components $components]
    foreach name {fixed_ac c2} {
        if {[dict get $result $name] <= 0} {
            ::rsdac::refuse [format "the %s term measures %.6g fF, not above zero" $name \
                [dict get $result $name]]
        }
    }
    set index 0
    foreach component $components {
        if {$component <= 0} {
            ::rsdac::refuse [format "component %d measures %.6g fF, not above zero" $index $component]
        }
        incr index
    }
    return $result
}

# Set the fixed term from the transfer with every component off
# The term is the C1 that gives the measured corner with the measured C2.
proc ::rsdac::sclpf::transfer_fixed {caps corner_hz} {
    variable clock_hz
    set fixed [expr {[dict get $caps c2] * (exp(2 * acos(-1) * $corner_hz / $clock_hz) - 1.0)}]
    if {$fixed <= 0} {
        ::rsdac::refuse [format "every component off, the transfer gives a fixed term of %.6g fF,\
            not above zero" $fixed]
    }
    return [dict replace $caps fixed $fixed]
}

# Give the corner in Hz of a C1 and C2
proc ::rsdac::sclpf::corner {c1 c2} {
    variable clock_hz
    return [expr {$clock_hz / (2 * acos(-1)) * log(1.0 + $c1 / $c2)}]
}

# Give the bank's target of every code in fF
# Code d aims at the corner a fraction d / (2^Nk - 1) of the way from every
# component off to every component on, and the target is the sum of the
# components that gives that corner by the exact relation.
proc ::rsdac::sclpf::targets {caps} {
    variable clock_hz
    variable resolution
    set fixed [dict get $caps fixed]
    set c2 [dict get $caps c2]
    set total [tcl::mathop::+ {*}[dict get $caps components]]
    set low [corner $fixed $c2]
    set high [corner [expr {$fixed + $total}] $c2]
    set last [expr {(1 << $resolution) - 1}]
    set result {}
    for {set code 0} {$code <= $last} {incr code} {
        set target [expr {$low + ($high - $low) * $code / double($last)}]
        set c1 [expr {$c2 * (exp(2 * acos(-1) * $target / $clock_hz) - 1.0)}]
        lappend result [expr {max(0.0, min($total, $c1 - $fixed))}]
    }
    return $result
}

# Give the corner in Hz that each assembly predicts
proc ::rsdac::sclpf::predicted {caps numbers} {
    set fixed [dict get $caps fixed]
    set c2 [dict get $caps c2]
    set result {}
    foreach number $numbers {
        set c1 $fixed
        set index 0
        foreach component [dict get $caps components] {
            if {($number >> $index) & 1} {
                set c1 [expr {$c1 + $component}]
            }
            incr index
        }
        lappend result [corner $c1 $c2]
    }
    return $result
}

# Give the nominal corner at mid-code in Hz
# It is the target of code 2^(Nk - 1), which the step figures take as 100 %.
proc ::rsdac::sclpf::nominal {caps} {
    variable resolution
    set fixed [dict get $caps fixed]
    set c2 [dict get $caps c2]
    set total [tcl::mathop::+ {*}[dict get $caps components]]
    set low [corner $fixed $c2]
    set high [corner [expr {$fixed + $total}] $c2]
    return [expr {$low + ($high - $low) * (1 << ($resolution - 1)) / double((1 << $resolution) - 1)}]
}

# Choose the swept codes by the lin bench's rule
# The two end codes of the central range, and the pairs of neighbouring
# codes whose predicted step lies farthest from the mean step over that
# range, which holds the largest and the most negative steps. The codes
# rise.
proc ::rsdac::sclpf::sweep_codes {corners count} {
    variable resolution
    variable delta
    lassign [::rsdac::metrics::central $resolution $delta] low high
    set mean [expr {([lindex $corners $high] - [lindex $corners $low]) / ($high - $low)}]
    if {$mean <= 0} {
        ::rsdac::refuse "the predicted corners fall over the central range"
    }
    set steps {}
    for {set code $low} {$code < $high} {incr code} {
        set step [expr {[lindex $corners $code+1] - [lindex $corners $code]}]
        lappend steps [list $code [expr {abs($step - $mean)}]]
    }
    set chosen [list $low $high]
    foreach step [lrange [lsort -real -decreasing -index 1 [lsort -integer -index 0 $steps]] 0 [expr {$count - 1}]] {
        lappend chosen [lindex $step 0] [expr {[lindex $step 0] + 1}]
    }
    return [lsort -integer -unique $chosen]
}

# Write the components in the engine's format
# The values are the components in fF, so rsdac metrics and rsdac calibrate
# read the sample as they read the block's currents.
proc ::rsdac::sclpf::components_text {caps} {
    variable bank_bits
    set lines [list [format "# trim components in fF, fixed term %.10g fF, C2 %.10g fF" \
        [dict get $caps fixed] [dict get $caps c2]] "bits $bank_bits" "grouping un"]
    foreach component [dict get $caps components] {
        lappend lines [format %.10g $component]
    }
    return [join $lines \n]\n
}

# Write a table in the engine's assignment format
proc ::rsdac::sclpf::table_text {numbers} {
    variable bank_bits
    variable resolution
    set lines [list "bits $bank_bits" "grouping un" "resolution $resolution"]
    set code 0
    foreach number $numbers {
        lappend lines "$code [::rsdac::search::assembly_string $number 11]"
        incr code
    }
    return [join $lines \n]\n
}

# Write the stamp of a table
# It records the capacitances the table was made from and the table's
# digest, so that the post script can refuse a table that is not the run's.
proc ::rsdac::sclpf::stamp_text {caps table} {
    set lines [list "# Written by rsdac trim-calibrate" \
        "table_md5 [string tolower [md5::md5 -hex $table]]" \
        [format "fixed %.10g" [dict get $caps fixed]] \
        [format "fixed_ac %.10g" [dict get $caps fixed_ac]] [format "c2 %.10g" [dict get $caps c2]]]
    set index 0
    foreach component [dict get $caps components] {
        lappend lines [format "component %d %.10g" $index $component]
        incr index
    }
    return [join $lines \n]\n
}

# Write the swept assemblies as an ASCII rawfile for ngspice's load
proc ::rsdac::sclpf::sweep_text {numbers} {
    set lines [list "Title: rs_sclpf trim sweep" "Date: rsdac trim-calibrate" \
        "Plotname: swept assemblies" "Flags: real" "No. Variables: 1" \
        "No. Points: [llength $numbers]" "Variables:" "\t0\tassembly\tnotype" "Values:"]
    set index 0
    foreach number $numbers {
        lappend lines " $index\t$number"
        incr index
    }
    return [join $lines \n]\n
}

# Calibrate from the states and write the sweep
# The old sweep goes first, so that a failure leaves ngspice no sweep to
# load and stops the run, rather than leave an old one in place. ngspice
# ignores the exit code of its shell command.
proc ::rsdac::sclpf::calibrate_run {states_path fixed_path folder} {
    variable components_file
    variable table_file
    variable stamp_file
    variable sequence_file
    variable sweep_file
    variable pairs
    foreach name [list $sweep_file $table_file $stamp_file $sequence_file $components_file] {
        file delete -force [file join $folder $name]
    }
    set caps [transfer_fixed [capacitances [read_states $states_path]] [fixed_corner $fixed_path]]

    # Search the nearest assembly of every target
    set numbers [::rsdac::search::exact [dict get $caps components] [targets $caps]]
    set table [table_text $numbers]
    set codes [sweep_codes [predicted $caps $numbers] $pairs]
    set swept [lmap code $codes {lindex $numbers $code}]

    # Write everything, the sweep last
    ::rsdac::study::write_file [file join $folder $components_file] [components_text $caps]
    ::rsdac::study::write_file [file join $folder $table_file] $table
    ::rsdac::study::write_file [file join $folder $stamp_file] [stamp_text $caps $table]
    ::rsdac::study::write_file [file join $folder $sequence_file] [join $codes \n]\n
    ::rsdac::study::write_file [file join $folder $sweep_file] [sweep_text $swept]
    return [list $codes $numbers $caps]
}

# Read a run's table
# Gives the assembly number of every code, and the table's text.
proc ::rsdac::sclpf::read_table {path} {
    variable bank_bits
    if {![file isfile $path]} {
        ::rsdac::refuse "table $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set components [dict create bits $bank_bits grouping un \
        nominal [::rsdac::weights::nominal un $bank_bits]]
    set assignment [::rsdac::files::assignment $path $components]
    variable resolution
    if {[dict get $assignment resolution] != $resolution} {
        ::rsdac::refuse "table $path is at resolution [dict get $assignment resolution], not $resolution"
    }
    set numbers {}
    foreach assembly [dict get $assignment assemblies] {
        set number 0
        for {set k 0} {$k < [string length $assembly]} {incr k} {
            if {[string index $assembly $k]} {
                set number [expr {$number | (1 << $k)}]
            }
        }
        lappend numbers $number
    }
    return [list $numbers $text]
}

# Check a table against its stamp and the run's own capacitances
# The stamp must hold the table's digest and capacitances equal, to the ten
# digits that were written, to those that this run's states give.
proc ::rsdac::sclpf::check_stamp {path table caps} {
    set text [::rsdac::calibrate::read_stamp $path $table]
    set expected [list fixed [dict get $caps fixed] fixed_ac [dict get $caps fixed_ac] \
        c2 [dict get $caps c2]]
    set index 0
    foreach component [dict get $caps components] {
        lappend expected "component $index" $component
        incr index
    }
    foreach {name value} $expected {
        if {![regexp -line "^$name (\\S+)\$" $text -> recorded]
                || ![regexp $::rsdac::files::number $recorded]} {
            ::rsdac::refuse "stamp $path has no $name"
        }
        if {abs($recorded - $value) > 1e-9 * abs($value)} {
            ::rsdac::refuse "stamp $name is $recorded fF, but this run measured $value fF"
        }
    }
    if {[regexp -line "^component $index " $text]} {
        ::rsdac::refuse "stamp $path holds more components than the run's $index"
    }
}

# Read the swept codes
proc ::rsdac::sclpf::read_sequence {path} {
    variable resolution
    if {![file isfile $path]} {
        ::rsdac::refuse "sequence $path is missing"
    }
    set fh [open $path r]
    set words [split [string trim [read $fh]] \n]
    close $fh
    set codes {}
    foreach word $words {
        if {![string is integer -strict $word] || $word < 0 || $word >= (1 << $resolution)} {
            ::rsdac::refuse "sequence $path holds '$word', which is no code"
        }
        lappend codes [expr {$word}]
    }
    if {[llength $codes] == 0} {
        ::rsdac::refuse "sequence $path names no code"
    }
    return $codes
}

# Read the transient's reads
# wrdata writes the sweep's order as the scale before each of the assembly
# and the four reads of VOUT in V, one swept code a line: before and after
# the transfers from the bottom, then from the top.
proc ::rsdac::sclpf::read_reads {path} {
    set what "read file"
    set result {}
    set number 0
    foreach row [::rsdac::files::numeric_rows $path $what 10 \
            "the order, an assembly and four reads, each after the order"] {
        set orders {}
        set values {}
        foreach {order value} $row {
            lappend orders $order
            lappend values $value
        }
        foreach order $orders {
            if {abs($order - $number) > 1e-6} {
                ::rsdac::refuse "$what $path line [expr {$number + 1}]: order [format %g $order]\
                    where $number belongs"
            }
        }
        set assembly [lindex $values 0]
        if {abs($assembly - round($assembly)) > 1e-6 || $assembly < 0} {
            ::rsdac::refuse "$what $path line [expr {$number + 1}]: '[format %g $assembly]' is no assembly"
        }
        lappend result [concat [expr {int(round($assembly))}] [lrange $values 1 end]]
        incr number
    }
    return $result
}

# Give the measured corner in Hz from the reads of both runs
# Each transfer moves VOUT by a of the way to VIN, plus an offset that is
# the same in both runs, so their difference shrinks by (1 - a) each
# transfer. The run from the bottom must start below the one from the top,
# and the difference must shrink without changing sign.
proc ::rsdac::sclpf::measured_corner {low_before low_after high_before high_after transfers} {
    variable clock_hz
    set before [expr {$high_before - $low_before}]
    set after [expr {$high_after - $low_after}]
    if {$before <= 0 || $after <= 0 || $after >= $before} {
        ::rsdac::refuse [format "the runs from the bottom and the top do not close in:\
            %.9g V and %.9g V apart before, %.9g V and %.9g V after" $low_before $high_before \
            $low_after $high_after]
    }
    return [expr {-$clock_hz / (2 * acos(-1) * $transfers) * log($after / $before)}]
}

# Give the fixed term's corner in Hz from its reads
proc ::rsdac::sclpf::fixed_corner {path} {
    variable transfers
    set reads [read_reads $path]
    if {[llength $reads] != 1 || [lindex $reads 0 0] != 0} {
        ::rsdac::refuse "read file $path must hold one line, of assembly 0"
    }
    return [measured_corner {*}[lrange [lindex $reads 0] 1 end] $transfers]
}

# Work out the figures of a trim run
# corners are the predicted corners of every code, and measured is a dict
# from swept code to its measured corner, all in Hz. Steps and differences
# are in percent of the nominal corner at mid-code.
proc ::rsdac::sclpf::figures {caps corners measured} {
    variable resolution
    variable delta
    lassign [::rsdac::metrics::central $resolution $delta] low high
    foreach code [list $low $high] {
        if {![dict exists $measured $code]} {
            ::rsdac::refuse "the sweep did not measure end code $code"
        }
    }
    set nominal [nominal $caps]

    # Find the largest and the most negative predicted step
    set largest -inf
    set least inf
    for {set code $low} {$code < $high} {incr code} {
        set step [expr {([lindex $corners $code+1] - [lindex $corners $code]) / $nominal * 100}]
        if {$step > $largest} {
            set largest $step
            set largest_code $code
        }
        if {$step < $least} {
            set least $step
            set least_code $code
        }
    }

    # Find the same over the swept pairs
    set swept_largest -inf
    set swept_least inf
    set swept_largest_code -1
    set swept_least_code -1
    dict for {code corner} $measured {
        set next [expr {$code + 1}]
        if {$code < $low || $code >= $high || ![dict exists $measured $next]} {
            continue
        }
        set step [expr {([dict get $measured $next] - $corner) / $nominal * 100}]
        if {$step > $swept_largest} {
            set swept_largest $step
            set swept_largest_code $code
        }
        if {$step < $swept_least} {
            set swept_least $step
            set swept_least_code $code
        }
    }

    # Compare every swept corner with its prediction
    set superposition 0.0
    set superposition_code -1
    dict for {code corner} $measured {
        set difference [expr {abs($corner - [lindex $corners $code]) / $nominal * 100}]
        if {$difference > $superposition} {
            set superposition $difference
            set superposition_code $code
        }
    }

    # Take the worse of the prediction and the sweep
    set step $largest
    set step_code $largest_code
    if {$swept_largest > $largest} {
        set step $swept_largest
        set step_code $swept_largest_code
    }
    set step_min $least
    set step_min_code $least_code
    if {$swept_least < $least} {
        set step_min $swept_least
        set step_min_code $swept_least_code
    }
    set result [dict create step_pct $step step_code $step_code step_min_pct $step_min \
        step_min_code $step_min_code superposition_pct $superposition \
        superposition_code $superposition_code step_predicted_pct $largest \
        step_min_predicted_pct $least fc_mid_khz [expr {$nominal / 1000}] \
        fc_low_khz [expr {[lindex $corners $low] / 1000}] \
        fc_high_khz [expr {[lindex $corners $high] / 1000}] swept_codes [dict size $measured] \
        fixed_ff [dict get $caps fixed] fixed_ac_ff [dict get $caps fixed_ac] \
        c2_ff [dict get $caps c2]]
    if {$swept_largest_code >= 0} {
        dict set result step_swept_pct $swept_largest
        dict set result step_min_swept_pct $swept_least
    }
    return $result
}

# Judge a finished trim run
# Reads the run's states, table, stamp, sequence and reads in its folder,
# refuses any that is missing, stale or garbled, and gives the figures.
proc ::rsdac::sclpf::judge_run {folder} {
    variable states_file
    variable table_file
    variable stamp_file
    variable sequence_file
    variable fixed_file
    variable reads_file
    variable transfers
    variable pairs
    set caps [transfer_fixed [capacitances [read_states [file join $folder $states_file]]] \
        [fixed_corner [file join $folder $fixed_file]]]
    lassign [read_table [file join $folder $table_file]] numbers table
    check_stamp [file join $folder $stamp_file] $table $caps
    set codes [read_sequence [file join $folder $sequence_file]]

    # Hold the sequence to the sweep rule
    set corners [predicted $caps $numbers]
    set expected [sweep_codes $corners $pairs]
    if {$codes ne $expected} {
        ::rsdac::refuse "sequence [file join $folder $sequence_file] names codes\
            [join $codes {, }], where the sweep rule gives [join $expected {, }]"
    }

    # Hold each read to its code's assembly
    set path [file join $folder $reads_file]
    set reads [read_reads $path]
    if {[llength $reads] != [llength $codes]} {
        ::rsdac::refuse "read file $path holds [llength $reads] codes, where the sequence\
            names [llength $codes]"
    }
    set measured [dict create]
    foreach code $codes row $reads {
        set assembly [lindex $row 0]
        if {$assembly != [lindex $numbers $code]} {
            ::rsdac::refuse "read file $path swept assembly $assembly for code $code, whose\
                assembly is [lindex $numbers $code]"
        }
        dict set measured $code [measured_corner {*}[lrange $row 1 end] $transfers]
    }
    return [figures $caps $corners $measured]
}
