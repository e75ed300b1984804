# Trim bench post script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set clock 1e6
set input_side 0.7095

# Give a sample's capacitances in fF
# The tt report's components, each moved by a few parts in a thousand so
# that no two assemblies tie.
proc sample_caps {} {
    set components {3.7281 6.3731 11.6631 19.5981 35.4681 69.8531 3.7281 6.3731 11.6631 3.7281 6.3731}
    set moved {}
    set index 0
    foreach component $components {
        lappend moved [expr {$component * (1.0 + 0.0013 * ($index - 5) + 0.0007 * ($index % 3))}]
        incr index
    }
    return [dict create fixed_ac 8.6545 c2 718.041 components $moved]
}

# Write the states as wrdata does
proc states_text {caps} {
    set all_off [expr {$::input_side + [dict get $caps fixed_ac]}]
    set lines [list "0 [format %.12g $all_off]"]
    set state 1
    foreach component [dict get $caps components] {
        lappend lines "$state [format %.12g [expr {$all_off + $component}]]"
        incr state
    }
    lappend lines "12 [format %.12g [expr {$all_off + [dict get $caps c2]}]]" \
        "13 [format %.12g $::input_side]"
    return [join $lines \n]\n
}

# Give the four reads of an assembly whose corner is corner Hz
# The run from the top stays at 0.3 V, and the one from the bottom closes
# the 0.2 V between them by (1 - a)^2.
proc reads_of {corner} {
    set left [expr {exp(-2 * acos(-1) * $corner * 2 / $::clock)}]
    return [list 0.1 [expr {0.3 - 0.2 * $left}] 0.3 0.3]
}

# Write a read file, one assembly and its four reads a line
proc reads_text {rows} {
    set lines {}
    set order 0
    foreach row $rows {
        set words {}
        foreach value $row {
            lappend words $order [format %.12g $value]
        }
        lappend lines [join $words]
        incr order
    }
    return [join $lines \n]\n
}

# Write a file in a folder
proc put {folder name text} {
    set fh [open [file join $folder $name] w]
    puts -nonewline $fh $text
    close $fh
}

# Calibrate a run in a fresh folder
# The fixed term's transfer gives corner fixed_hz. Gives the folder, the
# swept codes, the table's assemblies and the capacitances.
proc calibrated_run {name {caps {}} {fixed_hz 1700.0}} {
    if {$caps eq ""} {
        set caps [sample_caps]
    }
    set folder [fresh $name]
    file mkdir $folder
    put $folder trim_states.txt [states_text $caps]
    put $folder trim_fixed.txt [reads_text [list [concat 0 [reads_of $fixed_hz]]]]
    lassign [::rsdac::sclpf::calibrate_run [file join $folder trim_states.txt] \
        [file join $folder trim_fixed.txt] $folder] codes numbers caps
    return [list $folder $codes $numbers $caps]
}

# Write the reads of the swept codes
# Each code reads its predicted corner, moved by a dict of code to extra Hz.
proc finish_run {folder codes numbers caps {extra {}}} {
    set corners [::rsdac::sclpf::predicted $caps $numbers]
    set rows {}
    foreach code $codes {
        set corner [lindex $corners $code]
        if {[dict exists $extra $code]} {
            set corner [expr {$corner + [dict get $extra $code]}]
        }
        lappend rows [concat [lindex $numbers $code] [reads_of $corner]]
    }
    put $folder trim_reads.txt [reads_text $rows]
    return $corners
}

# Run the whole post script on a folder and give its figures
proc judged {folder} {
    return [::rsdac::sclpf::judge_run $folder]
}

# Hand check: fs / (2 pi) ln(1 + 96.54 / 718.04) = 20.08 kHz at mid-code, and
# C1 = C2 (exp(2 pi fc / fs) - 1) takes it back.
test trim-corner-hand {the corner and its inverse against a hand calculation} -body {
    set corner [::rsdac::sclpf::corner 96.54 718.04]
    set caps [::rsdac::sclpf::transfer_fixed [dict create c2 718.04 components {}] $corner]
    list [format %.2f [expr {$corner / 1000}]] [format %.3f [dict get $caps fixed]]
} -result {20.08 96.540}

test trim-targets-1 {the targets run from every component off to every one on} -body {
    set caps [dict replace [sample_caps] fixed 8.0]
    set targets [::rsdac::sclpf::targets $caps]
    set total [tcl::mathop::+ {*}[dict get $caps components]]
    list [llength $targets] [expr {abs([lindex $targets 0]) < 1e-9}] \
        [expr {abs([lindex $targets end] - $total) < 1e-9}]
} -result {256 1 1}

test trim-targets-2 {the targets are uniform in the corner, not in C1} -body {
    set caps [dict replace [sample_caps] fixed 8.0]
    set fixed 8.0
    set c2 [dict get $caps c2]
    set corners [lmap target [::rsdac::sclpf::targets $caps] {
        ::rsdac::sclpf::corner [expr {$fixed + $target}] $c2}]
    set first [expr {[lindex $corners 1] - [lindex $corners 0]}]
    set last [expr {[lindex $corners end] - [lindex $corners end-1]}]
    set targets [::rsdac::sclpf::targets $caps]
    set c_first [expr {[lindex $targets 1] - [lindex $targets 0]}]
    set c_last [expr {[lindex $targets end] - [lindex $targets end-1]}]
    list [expr {abs($last / $first - 1) < 1e-9}] [expr {$c_last > 1.2 * $c_first}]
} -result {1 1}

test trim-nominal {the nominal corner is code 128's target} -body {
    set caps [dict replace [sample_caps] fixed 8.0]
    set total [tcl::mathop::+ {*}[dict get $caps components]]
    set low [::rsdac::sclpf::corner 8.0 [dict get $caps c2]]
    set high [::rsdac::sclpf::corner [expr {8.0 + $total}] [dict get $caps c2]]
    expr {abs([::rsdac::sclpf::nominal $caps] - ($low + ($high - $low) * 128 / 255.0)) < 1e-6}
} -result 1

test trim-calibrate {a calibrated run writes its table, stamp, sequence and sweep} -body {
    lassign [calibrated_run calibrate] folder codes numbers caps
    lassign [::rsdac::sclpf::read_table [file join $folder trim_table.txt]] read
    set fh [open [file join $folder trim_sweep.raw] r]
    set raw [read $fh]
    close $fh
    regexp {No\. Points: (\d+)} $raw -> points
    list [expr {$read eq $numbers}] [lindex $codes 0] [lindex $codes end] \
        [expr {$points == [llength $codes]}] [lindex $numbers 0] [lindex $numbers 255] \
        [file exists [file join $folder trim_components.txt]]
} -result {1 6 249 1 0 2047 1}

test trim-calibrate-components {the components file reads as the engine's} -body {
    lassign [calibrated_run components] folder
    set components [::rsdac::files::components [file join $folder trim_components.txt]]
    list [dict get $components bits] [llength [dict get $components values]]
} -result {6 11}

test trim-calibrate-stale {trim-calibrate removes the old sweep before it reads the states} -body {
    set folder [fresh stale]
    file mkdir $folder
    put $folder trim_sweep.raw "old\n"
    put $folder trim_states.txt "0 garbled\n"
    put $folder trim_fixed.txt "0 0 0 0.1 0 0.2 0 0.3 0 0.3\n"
    lassign [run trim-calibrate -states [file join $folder trim_states.txt] \
        -fixed [file join $folder trim_fixed.txt] -folder $folder] code output
    list $code [file exists [file join $folder trim_sweep.raw]]
} -result {1 0}

test trim-clean {a run whose swept corners equal their predictions} -body {
    lassign [calibrated_run clean] folder codes numbers caps
    finish_run $folder $codes $numbers $caps
    set result [judged $folder]
    list [expr {[dict get $result superposition_pct] < 1e-6}] \
        [expr {abs([dict get $result step_pct] - [dict get $result step_predicted_pct]) < 1e-6}] \
        [dict get $result swept_codes]
} -result [list 1 1 [llength [lindex [calibrated_run clean_count] 1]]]

# A swept code moved by just under and just over 1 % of the nominal corner,
# the row's limit, either way
foreach {name percent} {under_high 0.99 over_high 1.01 under_low -0.99 over_low -1.01} {
    test trim-superposition-$name "a swept corner $percent % of the nominal off" -body {
        lassign [calibrated_run super_$name] folder codes numbers caps
        set nominal [::rsdac::sclpf::nominal $caps]
        set code [lindex $codes 2]
        finish_run $folder $codes $numbers $caps [dict create $code [expr {$percent / 100.0 * $nominal}]]
        set result [judged $folder]
        list [format %.4f [dict get $result superposition_pct]] \
            [expr {[dict get $result superposition_code] == $code}]
    } -result [list [format %.4f [expr {abs($percent)}]] 1]
}

test trim-superposition-worst {the worse of two swept codes is found in either order} -body {
    lassign [calibrated_run super_worst] folder codes numbers caps
    set nominal [::rsdac::sclpf::nominal $caps]
    set first [lindex $codes 1]
    set second [lindex $codes end-1]
    set found {}
    foreach {one two} {0.3 -0.6 -0.6 0.3} {
        finish_run $folder $codes $numbers $caps [dict create $first [expr {$one / 100 * $nominal}] \
            $second [expr {$two / 100 * $nominal}]]
        set result [judged $folder]
        lappend found [format %.3f [dict get $result superposition_pct]] \
            [expr {[dict get $result superposition_code] == ($one < 0 ? $first : $second)}]
    }
    set found
} -result {0.600 1 0.600 1}

# Give the first codes of the swept pairs
proc swept_pairs {codes} {
    set pairs {}
    foreach code $codes {
        if {[lsearch $codes [expr {$code + 1}]] >= 0} {
            lappend pairs $code
        }
    }
    return $pairs
}

test trim-step-swept {a swept pair's step above every predicted one is taken} -body {
    lassign [calibrated_run step_swept] folder codes numbers caps
    set nominal [::rsdac::sclpf::nominal $caps]
    set code [lindex [swept_pairs $codes] 0]
    set corners [finish_run $folder $codes $numbers $caps \
        [dict create [expr {$code + 1}] [expr {0.05 * $nominal}]]]
    set result [judged $folder]
    set step [expr {([lindex $corners $code+1] - [lindex $corners $code]) / $nominal * 100 + 5}]
    list [expr {abs([dict get $result step_pct] - $step) < 1e-6}] \
        [expr {[dict get $result step_code] == $code}]
} -result {1 1}

# The first and the last swept pair fall by 2 % and 4 % of the nominal
# corner, then by 4 % and 2 %
test trim-step-negative {a swept pair that falls is the most negative step, in either order} -body {
    lassign [calibrated_run step_negative] folder codes numbers caps
    set nominal [::rsdac::sclpf::nominal $caps]
    set first [lindex [swept_pairs $codes] 0]
    set second [lindex [swept_pairs $codes] end]
    set corners [::rsdac::sclpf::predicted $caps $numbers]
    set found [expr {$second > $first + 1}]
    foreach {one two} {-0.02 -0.04 -0.04 -0.02} {
        set extra [dict create \
            [expr {$first + 1}] [expr {[lindex $corners $first] - [lindex $corners $first+1] + $one * $nominal}] \
            [expr {$second + 1}] [expr {[lindex $corners $second] - [lindex $corners $second+1] + $two * $nominal}]]
        finish_run $folder $codes $numbers $caps $extra
        set result [judged $folder]
        lappend found [format %.3f [dict get $result step_min_pct]] \
            [expr {[dict get $result step_min_code] == ($one < $two ? $first : $second)}]
    }
    set found
} -result {1 -4.000 1 -4.000 1}

test trim-step-predicted {with no swept step past the prediction, the predicted step stands} -body {
    lassign [calibrated_run step_predicted] folder codes numbers caps
    finish_run $folder $codes $numbers $caps
    set result [judged $folder]
    set corners [::rsdac::sclpf::predicted $caps $numbers]
    set nominal [::rsdac::sclpf::nominal $caps]
    set largest 0
    for {set code 6} {$code < 249} {incr code} {
        set largest [expr {max($largest, ([lindex $corners $code+1] - [lindex $corners $code]) / $nominal * 100)}]
    }
    expr {abs([dict get $result step_pct] - $largest) < 1e-9}
} -result 1

test trim-fixed-hand {the fixed term is the C1 that the transfer's corner gives} -body {
    lassign [calibrated_run fixed_hand {} 1750.0] folder codes numbers caps
    set c1 [expr {718.041 * (exp(2 * acos(-1) * 1750.0 / 1e6) - 1)}]
    expr {abs([dict get $caps fixed] - $c1) < 1e-9}
} -result 1

# Refusals of a finished run
proc refused {name change pattern} {
    lassign [calibrated_run $name] folder codes numbers caps
    finish_run $folder $codes $numbers $caps
    apply [list {folder codes numbers} $change] $folder $codes $numbers
    list [catch {judged $folder} message] [string match $pattern $message]
}

test trim-refuse-table {a table changed after its stamp is refused} -body {
    refused refuse_table {
        set path [file join $folder trim_table.txt]
        set fh [open $path r]
        set text [read $fh]
        close $fh
        regsub -line {^100 (\S+)$} $text {100 00000000000} text
        put $folder trim_table.txt $text
    } "*digest differs from its stamp's*"
} -result {1 1}

test trim-refuse-stamp {a stamp from other capacitances is refused} -body {
    refused refuse_stamp {
        set path [file join $folder trim_table.stamp]
        set fh [open $path r]
        set text [read $fh]
        close $fh
        regsub -line {^component 3 (\S+)$} $text {component 3 19.7} text
        put $folder trim_table.stamp $text
    } "*stamp component 3 is 19.7 fF*"
} -result {1 1}

test trim-refuse-no-stamp {a missing stamp is refused} -body {
    refused refuse_no_stamp {file delete [file join $folder trim_table.stamp]} "*stamp*is missing*"
} -result {1 1}

test trim-refuse-sequence {a sequence that breaks the sweep rule is refused} -body {
    refused refuse_sequence {
        put $folder trim_sequence.txt [join [lreplace $codes 1 1 100] \n]\n
    } "*where the sweep rule gives*"
} -result {1 1}

test trim-refuse-assembly {a read of another assembly than the table's is refused} -body {
    refused refuse_assembly {
        set path [file join $folder trim_reads.txt]
        set fh [open $path r]
        set lines [split [string trim [read $fh]] \n]
        close $fh
        set words [lindex $lines 1]
        lset words 1 2047
        lset lines 1 [join $words]
        put $folder trim_reads.txt [join $lines \n]\n
    } "*swept assembly 2047 for code*"
} -result {1 1}

test trim-refuse-short {a read file with a code too few is refused} -body {
    refused refuse_short {
        set path [file join $folder trim_reads.txt]
        set fh [open $path r]
        set lines [split [string trim [read $fh]] \n]
        close $fh
        put $folder trim_reads.txt [join [lrange $lines 0 end-1] \n]\n
    } "*holds * codes, where the sequence names*"
} -result {1 1}

test trim-refuse-garbled {a garbled read is refused} -body {
    refused refuse_garbled {
        set path [file join $folder trim_reads.txt]
        set fh [open $path r]
        set text [read $fh]
        close $fh
        put $folder trim_reads.txt [string map {0.3 0.3x} $text]
    } "*is not a finite number*"
} -result {1 1}

test trim-refuse-no-reads {a run without reads is refused} -body {
    refused refuse_no_reads {file delete [file join $folder trim_reads.txt]} "*is missing*"
} -result {1 1}

test trim-refuse-no-fixed {a run without the fixed term's reads is refused} -body {
    refused refuse_no_fixed {file delete [file join $folder trim_fixed.txt]} "*trim_fixed.txt is missing*"
} -result {1 1}

# Reads that do not close in: the runs swapped, the gap grown, the gap crossed
foreach {name reads} {
    swapped {0.3 0.3 0.1 0.2}
    grown {0.1 0.05 0.3 0.3}
    crossed {0.1 0.31 0.3 0.3}
} {
    test trim-measured-$name "reads $reads are refused" -body {
        list [catch {::rsdac::sclpf::measured_corner {*}$reads 2} message] \
            [string match "*do not close in*" $message]
    } -result {1 1}
}

test trim-measured-hand {two transfers that leave a quarter of the gap} -body {
    format %.3f [::rsdac::sclpf::measured_corner 0.1 0.25 0.3 0.3 2]
} -result [format %.3f [expr {-1e6 / (4 * acos(-1)) * log(0.25)}]]

test trim-states-order {a state out of order is refused} -body {
    set path [scratch_file states_order.txt "0 9\n2 12\n"]
    list [catch {::rsdac::sclpf::read_states $path} message] \
        [string match "*state 2 where state 1 belongs*" $message]
} -result {1 1}

test trim-states-short {a state file short of 14 states is refused} -body {
    set path [scratch_file states_short.txt "0 9\n1 12\n"]
    list [catch {::rsdac::sclpf::read_states $path} message] \
        [string match "*holds 2 states, not 14*" $message]
} -result {1 1}

test trim-component-zero {a component that measures nothing is refused} -body {
    set caps [sample_caps]
    dict set caps components [lreplace [dict get $caps components] 4 4 0.0]
    set path [scratch_file states_zero.txt [states_text $caps]]
    list [catch {::rsdac::sclpf::capacitances [::rsdac::sclpf::read_states $path]} message] \
        [string match "*component 4 measures 0 fF*" $message]
} -result {1 1}

test trim-fixed-negative {a transfer that gives no fixed term is refused} -body {
    list [catch {::rsdac::sclpf::transfer_fixed [sample_caps] -10.0} message] \
        [string match "*not above zero*" $message]
} -result {1 1}

# Corners that jump at two codes, by 60 Hz and by 30 Hz in either order
foreach {name first second} {larger_low 60 -30 larger_high -30 60} {
    test trim-sweep-rule-$name "the sweep takes the ends and the two jumps, $first Hz and $second Hz" -body {
        set corners {}
        for {set code 0} {$code < 256} {incr code} {
            set corner [expr {1000.0 + 100.0 * $code}]
            if {$code >= 50} {
                set corner [expr {$corner + $first}]
            }
            if {$code >= 200} {
                set corner [expr {$corner + $second}]
            }
            lappend corners $corner
        }
        list [::rsdac::sclpf::sweep_codes $corners 2] [::rsdac::sclpf::sweep_codes $corners 1]
    } -result [list {6 49 50 199 200 249} [expr {$first > 0 ? {6 49 50 249} : {6 199 200 249}}]]
}

# Move one term of the prediction by a factor of 2 at a time, on the sample
# of the committed fixture, and give the least shift of any swept corner in
# percent of the nominal corner, with the components that no swept code uses
test trim-factor-two {every factor of 2 in the prediction moves a swept corner past 1 %} -body {
    set folder [fresh factor_two]
    file mkdir $folder
    foreach name {states fixed} {
        file copy [file join $root tests fixtures trim_tt_m40c_sample1_$name.txt] \
            [file join $folder trim_$name.txt]
    }
    lassign [::rsdac::sclpf::calibrate_run [file join $folder trim_states.txt] \
        [file join $folder trim_fixed.txt] $folder] codes numbers caps
    set nominal [::rsdac::sclpf::nominal $caps]
    set swept [lmap code $codes {lindex $numbers $code}]
    set base [::rsdac::sclpf::predicted $caps $swept]
    set variants {}
    foreach factor {2.0 0.5} {
        foreach name {fixed c2} {
            lappend variants [dict replace $caps $name [expr {[dict get $caps $name] * $factor}]]
        }
        for {set k 0} {$k < 11} {incr k} {
            set components [dict get $caps components]
            lset components $k [expr {[lindex $components $k] * $factor}]
            lappend variants [dict replace $caps components $components]
        }
    }
    set least inf
    foreach variant $variants {
        set shift 0.0
        foreach corner [::rsdac::sclpf::predicted $variant $swept] before $base {
            set shift [expr {max($shift, abs($corner - $before) / $nominal * 100)}]
        }
        set least [expr {min($least, $shift)}]
    }
    set unused {}
    for {set k 0} {$k < 11} {incr k} {
        if {![llength [lmap number $swept {expr {($number >> $k) & 1 ? 1 : [continue]}}]]} {
            lappend unused $k
        }
    }
    list [expr {$least > 1.0}] $unused
} -result {1 {}}

test trim-figures-command {trim-figures prints every figure of a finished run} -body {
    lassign [calibrated_run command] folder codes numbers caps
    finish_run $folder $codes $numbers $caps
    lassign [run trim-figures -folder $folder] code output
    set printed [figures $output]
    list $code [dict exists $printed step_pct] [dict exists $printed step_min_pct] \
        [dict exists $printed superposition_pct] [dict get $printed swept_codes]
} -result [list 0 1 1 1 [llength [lindex [calibrated_run command_count] 1]]]

test trim-figures-no-folder {trim-figures without a folder is refused} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run trim-figures] code output
    array set ::env $saved
    list $code [string match "*name the run's folder*" $output]
} -result {1 1}

# Cross-check a finished run with a stand-in for ngspice
set trim_check [file join $root benches trim_check.tcl]

# Write a stand-in for ngspice that prints the given lines
# The cross-check finds ngspice on PATH, so a stand-in ahead of it answers
# with fixed figures and needs no kit.
proc trim_stand_in {name lines} {
    set bin [fresh $name]
    file mkdir $bin
    set path [file join $bin ngspice]
    put $bin ngspice "#!/bin/sh\ncat <<'END'\n[join $lines \n]\nEND\n"
    file attributes $path -permissions 0755
    return $bin
}

# Run the cross-check, the stand-in first on PATH
proc trim_check_run {bin args} {
    set path "$bin:$::env(PATH)"
    set failed [catch {exec env PATH=$path tclsh $::trim_check {*}$args 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

# Write a finished run and a settings folder for the cross-check
proc trim_check_folder {name} {
    lassign [calibrated_run $name] folder codes numbers caps
    finish_run $folder $codes $numbers $caps
    put $folder run.sp "* trim\n.include cells.spice\nVdd vdd 0 {vdd}\nVin vin 0 dc 0.2\n.control\n.endc\n"
    set settings [fresh ${name}_settings]
    file mkdir $settings
    put $settings .spiceinit ""
    return [list $folder $settings]
}

# Give what ngspice prints for a run's states and corners
# shifts maps a code to the shift of its corner from the table's, in percent
# of the nominal corner.
proc trim_check_lines {folder {shifts {}}} {
    set plates [::rsdac::sclpf::read_states [file join $folder trim_states.txt]]
    set caps [::rsdac::sclpf::transfer_fixed [::rsdac::sclpf::capacitances $plates] \
        [::rsdac::sclpf::fixed_corner [file join $folder trim_fixed.txt]]]
    lassign [::rsdac::sclpf::read_table [file join $folder trim_table.txt]] numbers
    set nominal [::rsdac::sclpf::nominal $caps]
    set corners [::rsdac::sclpf::predicted $caps $numbers]
    set lines [list "Index   plate_ff" "--------------------"]
    set state 0
    foreach plate $plates {
        lappend lines "$state\t[format %.12g $plate]"
        incr state
    }
    foreach code {64 128 192} {
        set shift [expr {[dict exists $shifts $code] ? [dict get $shifts $code] : 0.0}]
        set corner [expr {[lindex $corners $code] + $shift / 100 * $nominal}]
        lappend lines "check$code = [format %.12g $corner]"
    }
    return $lines
}

# Check a run against a stand-in that prints the given lines
proc trim_checked {name {change {}} {lines {}}} {
    lassign [trim_check_folder $name] folder settings
    if {$lines eq ""} {
        set lines [trim_check_lines $folder]
    }
    apply [list {folder} $change] $folder
    set bin [trim_stand_in ${name}_bin $lines]
    trim_check_run $bin $folder $settings
}

test trim-check-clean {a transient that meets the table passes} -body {
    lassign [trim_checked check_clean] code output
    list $code [regexp -all {\+0\.000 % of the nominal} $output] \
        [string match "*the run's own figures*" $output]
} -result {0 3 1}

# Move one corner just inside and just past 1 % of the nominal, either way
foreach {name corner percent} {
    inside-high 64 0.99 past-high 64 1.01 inside-low 192 -0.99 past-low 192 -1.01
} {
    test trim-check-$name "code $corner's transient $percent % of the nominal from the table" -body {
        lassign [trim_check_folder check_$name] folder settings
        set bin [trim_stand_in check_${name}_bin \
            [trim_check_lines $folder [dict create $corner $percent]]]
        lassign [trim_check_run $bin $folder $settings] code output
        set shown [format %+.3f $percent]
        if {abs($percent) <= 1.0} {
            set pattern "*code $corner, assembly *$shown % of the nominal*"
        } else {
            set pattern "*code $corner at $shown % of the nominal corner from the table's, past\
                the limit of 1 %*"
        }
        list $code [string match $pattern $output]
    } -result [list [expr {abs($percent) <= 1.0 ? 0 : 1}] 1]
}

test trim-check-usage {the cross-check wants a run folder} -body {
    lassign [trim_check_run [fresh check_usage_bin]] code output
    list $code [string match "usage:*" $output]
} -result {1 1}

test trim-check-no-folder {a missing folder is refused} -body {
    lassign [trim_check_run [fresh check_no_folder_bin] [fresh check_no_folder]] code output
    list $code [string match "*there is no folder*check_no_folder*" $output]
} -result {1 1}

test trim-check-no-deck {a folder without run.sp is refused} -body {
    lassign [trim_checked check_no_deck {file delete [file join $folder run.sp]}] code output
    list $code [string match "*holds no run.sp*" $output]
} -result {1 1}

test trim-check-other-bench {a deck of another bench is refused} -body {
    lassign [trim_checked check_other_bench {put $folder run.sp "* other\nVin vin 0 0.2\n"}] \
        code output
    list $code [string match "*holds no trim bench*" $output]
} -result {1 1}

test trim-check-no-vin {a deck without its Vin line is refused} -body {
    lassign [trim_checked check_no_vin {
        put $folder run.sp "* trim\nVdd vdd 0 {vdd}\nVstate state 0 0\n.control\n.endc\n"
    }] code output
    list $code [string match "*the bench has no Vin line*" $output]
} -result {1 1}

test trim-check-garbled-run {a run with a garbled read is refused} -body {
    lassign [trim_checked check_garbled_run {
        set fh [open [file join $folder trim_reads.txt] r]
        set text [read $fh]
        close $fh
        put $folder trim_reads.txt [string map {0.3 0.3x} $text]
    }] code output
    list $code [string match "*is not a finite number*" $output]
} -result {1 1}

test trim-check-no-corner {a transient that prints no corner for a code is refused} -body {
    lassign [trim_check_folder check_no_corner] folder settings
    set bin [trim_stand_in check_no_corner_bin [lrange [trim_check_lines $folder] 0 end-1]]
    lassign [trim_check_run $bin $folder $settings] code output
    list $code [string match "*the check printed no corner for code 192*" $output]
} -result {1 1}

foreach {name value} {garbled 1.92x4 nan nan} {
    test trim-check-corner-$name "a corner printed as $value is refused" -body {
        lassign [trim_check_folder check_corner_$name] folder settings
        set bin [trim_stand_in check_corner_${name}_bin \
            [lreplace [trim_check_lines $folder] end-1 end-1 "check128 = $value"]]
        lassign [trim_check_run $bin $folder $settings] code output
        list $code [string match "*printed '$value' for code 128, not a finite number*" $output]
    } -result {1 1}
}

test trim-check-no-state {a transient that prints no state 13 is refused} -body {
    lassign [trim_check_folder check_no_state] folder settings
    set bin [trim_stand_in check_no_state_bin [lreplace [trim_check_lines $folder] 15 15]]
    lassign [trim_check_run $bin $folder $settings] code output
    list $code [string match "*the check printed no state 13*" $output]
} -result {1 1}

test trim-check-garbled-state {a state printed as a word is refused} -body {
    lassign [trim_check_folder check_garbled_state] folder settings
    set bin [trim_stand_in check_garbled_state_bin \
        [lreplace [trim_check_lines $folder] 7 7 "5\tgarbled"]]
    lassign [trim_check_run $bin $folder $settings] code output
    list $code [string match "*printed 'garbled' for state 5, not a finite number*" $output]
} -result {1 1}

test trim-check-other-sample {states 1e-5 away from the run's are refused} -body {
    lassign [trim_check_folder check_other_sample] folder settings
    set lines [trim_check_lines $folder]
    lassign [lindex $lines 5] state plate
    lset lines 5 "$state\t[format %.12g [expr {$plate * (1 + 1e-5)}]]"
    lassign [trim_check_run [trim_stand_in check_other_sample_bin $lines] $folder $settings] \
        code output
    list $code [string match "*drew another sample*" $output]
} -result {1 1}

cleanupTests
