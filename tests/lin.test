# Lin bench post script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set hold $::rsdac::lin::hold
set off 1e-10

# Read the committed sample's component currents
proc sample_currents {} {
    set components [::rsdac::files::components [file join $::cases calibration_un8_seed1.txt]]
    return [dict get $components values]
}

# Write the states of phase 1 as wrdata does
# State 0 has every component off and state k + 1 component k alone.
proc states_text {currents} {
    set lines [list "0 [format %.12g $::off]"]
    set state 1
    foreach current $currents {
        lappend lines "$state [format %.12g [expr {$::off + $current}]]"
        incr state
    }
    return [join $lines \n]\n
}

# Write a waveform that holds each level for one hold
# Two points a hold keep the level flat up to the edge where it is sampled,
# and the last level runs on past its sample, as the deck's stop time does.
proc wave_text {levels} {
    set lines [list "0 [format %.12g [expr {-[lindex $levels 0]}]]"]
    set index 0
    foreach level $levels {
        set value [format %.12g [expr {-$level}]]
        lappend lines "[format %.12g [expr {($index + 0.01) * $::hold}]] $value" \
            "[format %.12g [expr {($index + 1) * $::hold}]] $value"
        incr index
    }
    lappend lines "[format %.12g [expr {($index + 0.5) * $::hold}]] $value"
    return [join $lines \n]\n
}

# Start a run, calibrate from phase 1 and give the folder, sequence and
# predicted levels
# The predicted level of a code is the sum of its components over state 0.
proc calibrated_run {name} {
    set folder [fresh $name]
    file mkdir $folder
    ::rsdac::lin::start_files $folder
    set currents [sample_currents]
    set states [file join $folder lin_states.txt]
    set fh [open $states w]
    puts -nonewline $fh [states_text $currents]
    close $fh
    ::rsdac::lin::calibrate_run $states $folder nearest
    lassign [::rsdac::lin::read_table [file join $folder lin_table.hex]] numbers
    set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 255]]
    set sequence [::rsdac::lin::read_sequence [file join $folder lin_sequence.hex]]
    return [list $folder $sequence $levels $currents]
}

# Write phase 2's waveform, with levels changed by a dict of code to extra
# current
proc finish_run {folder sequence levels currents {extra {}}} {
    set all {}
    foreach code $sequence {
        set level [expr {$::off + [lindex $levels $code]}]
        if {[dict exists $extra $code]} {
            set level [expr {$level + [dict get $extra $code]}]
        }
        lappend all $level
    }
    set fh [open [file join $folder lin_wave.txt] w]
    puts -nonewline $fh [wave_text $all]
    close $fh
}

# Give the measured LSB of a run without changes
proc end_lsb {levels} {
    lassign [::rsdac::metrics::central 8 0.95] low high
    expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}
}

# Find a swept pair whose next code is not swept, so one change moves one step
proc lone_pair {sequence} {
    lassign [::rsdac::metrics::central 8 0.95] low high
    foreach code [lsort -integer -unique $sequence] {
        if {$code > $low && $code + 1 < $high && [lsearch $sequence [expr {$code + 1}]] >= 0
                && [lsearch $sequence [expr {$code + 2}]] < 0
                && [lsearch $sequence [expr {$code - 1}]] < 0} {
            return $code
        }
    }
    error "no lone pair in $sequence"
}

# Set the step after a code to 1 + dnl measured LSB
proc step_change {levels code dnl} {
    set lsb [end_lsb $levels]
    set wanted [expr {[lindex $levels $code] + (1.0 + $dnl) * $lsb}]
    return [dict create [expr {$code + 1}] [expr {$wanted - [lindex $levels $code+1]}]]
}

test lin-1 {a run that follows superposition exactly} -body {
    lassign [calibrated_run exact] folder sequence levels currents
    finish_run $folder $sequence $levels $currents
    set result [::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]]
    list [expr {[dict get $result superposition_lsb] < 1e-6}] \
        [expr {abs([dict get $result dnl_cal_lsb] - [dict get $result dnl_predicted_lsb]) < 1e-9}] \
        [expr {[dict get $result swept_codes] == [llength [lsort -unique $sequence]]}] \
        [expr {[dict get $result swept_codes] >= 8}]
} -result {1 1 1 1}

foreach {name dnl expected} {past 0.5001 1 under 0.4999 0} {
    test lin-dnl-$name "a swept step of $dnl LSB" -body {
        lassign [calibrated_run dnl_$name] folder sequence levels currents
        set code [lone_pair $sequence]
        finish_run $folder $sequence $levels $currents [step_change $levels $code $dnl]
        set result [::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]]
        list [expr {[dict get $result dnl_cal_lsb] > 0.5}] \
            [format %.4f [dict get $result dnl_swept_lsb]] [expr {[dict get $result dnl_swept_code] == $code}]
    } -result [list $expected [format %.4f $dnl] 1]
}

# Two lone pairs, one 0.3 LSB off and one 0.4 LSB off, in both orders
foreach {name first second} {last 0.3 0.4 first 0.4 0.3} {
    test lin-worst-$name "the largest swept |DNL| when it comes $name" -body {
        lassign [calibrated_run worst_$name] folder sequence levels currents
        set pairs {}
        lassign [::rsdac::metrics::central 8 0.95] low high
        foreach code [lsort -integer -unique $sequence] {
            if {$code > $low && $code + 1 < $high && [lsearch $sequence [expr {$code + 1}]] >= 0
                    && [lsearch $sequence [expr {$code + 2}]] < 0
                    && [lsearch $sequence [expr {$code - 1}]] < 0} {
                lappend pairs $code
            }
        }
        lassign $pairs low_pair high_pair
        set extra [dict merge [step_change $levels $low_pair $first] [step_change $levels $high_pair $second]]
        finish_run $folder $sequence $levels $currents $extra
        set result [::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]]
        set expected_code [expr {$first > $second ? $low_pair : $high_pair}]
        list [format %.4f [dict get $result dnl_swept_lsb]] \
            [expr {[dict get $result dnl_swept_code] == $expected_code}]
    } -result {0.4000 1}

    test lin-superposition-$name "the largest superposition error when it comes $name" -body {
        lassign [calibrated_run superposition_$name] folder sequence levels currents
        set codes [lsort -integer -unique $sequence]
        lassign [::rsdac::metrics::central 8 0.95] low high
        set inner [lmap code $codes {expr {$code != $low && $code != $high ? $code : [continue]}}]
        set lsb [end_lsb $levels]
        set a [lindex $inner 0]
        set b [lindex $inner end]
        finish_run $folder $sequence $levels $currents \
            [dict create $a [expr {$first / 10.0 * $lsb}] $b [expr {-$second / 10.0 * $lsb}]]
        set result [::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]]
        set expected_code [expr {$first > $second ? $a : $b}]
        list [format %.4f [dict get $result superposition_lsb]] \
            [expr {[dict get $result superposition_code] == $expected_code}]
    } -result {0.0400 1}
}

# Break one file of a finished run and give the refusal
proc broken_run {name change} {
    lassign [calibrated_run $name] folder sequence levels currents
    finish_run $folder $sequence $levels $currents
    apply [list {folder} $change] $folder
    list [catch {::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]} message] $message
}

test lin-refuse-1 {a missing table is refused} -body {
    lassign [broken_run no_table {file delete [file join $folder lin_table.hex]}] failed message
    list $failed [string match "*lin_table.hex is missing*" $message]
} -result {1 1}

test lin-refuse-2 {a table changed after its stamp is refused as stale} -body {
    lassign [broken_run stale {
        set path [file join $folder lin_table.hex]
        set fh [open $path r]; set text [read $fh]; close $fh
        regsub {^0000} $text 0001 text
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }] failed message
    list $failed [string match "*differs from its stamp's*" $message]
} -result {1 1}

test lin-refuse-3 {a garbled table word is refused} -body {
    lassign [broken_run garbled_table {
        set path [file join $folder lin_table.hex]
        set fh [open $path r]; set text [read $fh]; close $fh
        regsub {^0000} $text zz00 text
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }] failed message
    list $failed [string match "*'zz00' is no 15-bit word*" $message]
} -result {1 1}

# $readmemh reads a short line such as 7f as a word, so the ROM cannot tell
# it from a whole one; the post script reads four digits a word and refuses it.
test lin-refuse-10 {a short table line is refused} -body {
    lassign [broken_run short_line {
        set path [file join $folder lin_table.hex]
        set fh [open $path r]; set text [read $fh]; close $fh
        regsub {^0000} $text 7f text
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }] failed message
    list $failed [string match "*'7f' is no 15-bit word*" $message]
} -result {1 1}

test lin-refuse-4 {a stamp from other currents is refused} -body {
    lassign [broken_run other_stamp {
        set path [file join $folder lin_table.stamp]
        set fh [open $path r]; set text [read $fh]; close $fh
        regsub -line {^current 3 .*$} $text {current 3 1e-6} text
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }] failed message
    list $failed [string match "*stamp current 3 is 1e-6 A, but this run measured*" $message]
} -result {1 1}

test lin-refuse-5 {a missing stamp is refused} -body {
    lassign [broken_run no_stamp {file delete [file join $folder lin_table.stamp]}] failed message
    list $failed [string match "*stamp*is missing*" $message]
} -result {1 1}

test lin-refuse-6 {a missing waveform is refused} -body {
    lassign [broken_run no_wave {file delete [file join $folder lin_wave.txt]}] failed message
    list $failed [string match "*lin_wave.txt is missing or unreadable*" $message]
} -result {1 1}

test lin-refuse-7 {a garbled waveform line is refused} -body {
    lassign [broken_run garbled_wave {
        set fh [open [file join $folder lin_wave.txt] a]; puts $fh "4e-05 1e-07 2e-07"; close $fh
    }] failed message
    list $failed [string match "*expected a time and a value*" $message]
} -result {1 1}

test lin-refuse-8 {a waveform cut before phase 2 ends is refused} -body {
    lassign [broken_run cut_wave {
        set path [file join $folder lin_wave.txt]
        set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
        set fh [open $path w]; puts $fh [join [lrange $lines 0 end-4] \n]; close $fh
    }] failed message
    list $failed [string match "*has no value at*" $message]
} -result {1 1}

test lin-refuse-9 {a missing sequence is refused} -body {
    lassign [broken_run no_sequence {file delete [file join $folder lin_sequence.hex]}] failed message
    list $failed [string match "*lin_sequence.hex is missing*" $message]
} -result {1 1}

# Write a state file with its lines changed by a script on the list
proc broken_states {name change} {
    lassign [calibrated_run $name] folder sequence levels currents
    finish_run $folder $sequence $levels $currents
    set path [file join $folder lin_states.txt]
    set fh [open $path r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set lines [apply [list {lines} $change] $lines]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    list [catch {::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]} message] $message
}

test lin-states-1 {a missing state file is refused} -body {
    lassign [broken_run no_states {file delete [file join $folder lin_states.txt]}] failed message
    list $failed [string match "*lin_states.txt is missing or unreadable*" $message]
} -result {1 1}

test lin-states-2 {a garbled state line is refused} -body {
    lassign [broken_states garbled_states {lset lines 3 "3 garbled"; return $lines}] failed message
    list $failed [string match "*lin_states.txt line 4: 'garbled' is not a finite number*" $message]
} -result {1 1}

test lin-states-3 {a state file cut before its last state is refused} -body {
    lassign [broken_states cut_states {lrange $lines 0 end-1}] failed message
    list $failed [string match "*lin_states.txt holds 15 states, not 16*" $message]
} -result {1 1}

test lin-states-4 {a state missing inside the sweep is refused} -body {
    lassign [broken_states gap_states {lreplace $lines 7 7}] failed message
    list $failed [string match "*lin_states.txt line 8: state 8 where state 7 belongs*" $message]
} -result {1 1}

test lin-states-5 {a state file with a state too many is refused} -body {
    lassign [broken_states long_states {lappend lines "16 1e-6"}] failed message
    list $failed [string match "*lin_states.txt holds more than 16 states*" $message]
} -result {1 1}

# Replace a finished run's sequence and give the refusal
proc foreign_sequence {name change} {
    lassign [calibrated_run $name] folder sequence levels currents
    set codes [apply [list {sequence} $change] $sequence]
    set fh [open [file join $folder lin_sequence.hex] w]
    puts $fh [join [lmap code $codes {format %04x $code}] \n]
    close $fh
    finish_run $folder $codes $levels $currents
    list [catch {::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]} message] $message
}

test lin-rule-1 {a sweep of the end codes alone is refused} -body {
    lassign [foreign_sequence ends_only {list 6 249}] failed message
    list $failed [string match "*lin_sequence.hex names codes 6, 249, where the sweep rule gives 6, *" $message]
} -result {1 1}

test lin-rule-2 {a sweep with a pair missing is refused} -body {
    lassign [foreign_sequence pair_missing {
        set code [lone_pair $sequence]
        lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $sequence $code] \
            [expr {$code + 1}]
    }] failed message
    list $failed [string match "*where the sweep rule gives*" $message]
} -result {1 1}

test lin-rule-3 {a sweep of another sample's codes is refused} -body {
    lassign [foreign_sequence foreign {list 6 40 41 100 101 160 161 200 201 220 221 240 241 249}] \
        failed message
    list $failed [string match "*names codes 6, 40, 41, *, where the sweep rule gives*" $message]
} -result {1 1}

# Write a run whose waveform rings before one sample
# The last four points before the sample of the lone pair's first code
# alternate by the given steps in LSB of the predicted end points.
proc ringing_run {name steps} {
    lassign [calibrated_run $name] folder sequence levels currents
    finish_run $folder $sequence $levels $currents
    set lsb [end_lsb $levels]
    set index [lsearch $sequence [lone_pair $sequence]]
    set time [expr {($index + 1) * $::hold}]
    set level [expr {$::off + [lindex $levels [lindex $sequence $index]]}]
    set path [file join $folder lin_wave.txt]
    set fh [open $path r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh

    # Insert three points just before the sample, the value at the sample
    # kept, so that each step alternates in sign
    set values [list [expr {$level}]]
    foreach step [lreverse $steps] {
        set values [linsert $values 0 [expr {[lindex $values 0] - $step * $lsb}]]
    }
    set new {}
    foreach line $lines {
        lassign $line at value
        if {abs($at - $time) < 1e-15} {
            foreach value_before [lrange $values 0 end-1] offset {3 2 1} {
                lappend new "[format %.12g [expr {$time - $offset * 1e-9}]] [format %.12g [expr {-$value_before}]]"
            }
        }
        lappend new $line
    }
    set fh [open $path w]
    puts $fh [join $new \n]
    close $fh
    list [catch {::rsdac::lin::judge_run $folder $path} message] $message
}

foreach {name steps expected} {
    past {0.0051 -0.0051 0.0051} 1
    under {0.0049 -0.0049 0.0049} 0
    smallest-first {0.004 -0.006 0.006} 0
    smallest-last {0.006 -0.006 0.004} 0
} {
    test lin-ringing-$name "a sample after points alternating by $steps LSB" -body {
        lassign [ringing_run ringing_$name $steps] failed message
        list $failed [expr {!$failed || [string match "*lin_wave.txt rings before the sample at*" $message]}]
    } -result [list $expected 1]
}

# Readers on small files
# These call the waveform, stamp and sequence readers alone, so they hold
# whichever steps call the readers.
test lin-wave-two {a waveform of two points is read} -body {
    set wave [::rsdac::lin::read_wave [scratch_file wave_two.txt "0 -1e-7\n1e-6 -2e-7\n"]]
    lmap list $wave {lmap value $list {format %g $value}}
} -result {{0 1e-06} {-1e-07 -2e-07}}

test lin-wave-one {a waveform of one point is refused} -body {
    list [catch {::rsdac::lin::read_wave [scratch_file wave_one.txt "0 -1e-7\n"]} message] \
        [string match "*holds fewer than two points*" $message]
} -result {1 1}

# Check a one-word table's stamp, which records 1e-7 and 2e-7 A unless told
# otherwise, against the run's own currents
proc small_stamp {name measured {recorded {1e-7 2e-7}}} {
    set rom 0000\n
    set components [dict create bits 2 grouping bw values $recorded]
    set path [scratch_file $name [::rsdac::calibrate::stamp components.txt $components 2 $rom]]
    list [catch {::rsdac::lin::check_stamp $path $rom $measured} message] $message
}

test lin-stamp-equal {a stamp of the run's own currents is taken} -body {
    small_stamp stamp_equal.txt {1e-7 2e-7}
} -result {0 {}}

foreach {name measured} {below 2.1e-7 above 1.9e-7} {
    test lin-stamp-$name "a stamp current $name the run's is refused" -body {
        lassign [small_stamp stamp_$name.txt [list 1e-7 $measured]] failed message
        list $failed [string match "*stamp current 1 is 2e-7 A, but this run measured $measured A*" $message]
    } -result {1 1}
}

# Calibrate refuses a component of zero or less, so only a stamp written by
# other means records one. The check then bounds the difference by the
# size of the run's current.
test lin-stamp-negative {a stamp current below zero that equals the run's is taken} -body {
    small_stamp stamp_negative.txt {1e-7 -2e-7} {1e-7 -2e-7}
} -result {0 {}}

test lin-sequence-read {a sequence up to the ROM's last code is read} -body {
    ::rsdac::lin::read_sequence [scratch_file sequence_read.hex "0000\n0006\n03ff\n"]
} -result {0 6 1023}

foreach {name word} {short 12 past 0400} {
    test lin-sequence-$name "a sequence word '$word' is refused" -body {
        set path [scratch_file sequence_$name.hex "0006\n$word\n0007\n"]
        list [catch {::rsdac::lin::read_sequence $path} message] \
            [string match "*holds '$word', which is no code*" $message]
    } -result {1 1}
}

test lin-start-1 {the clock steps the table at the end of every hold} -body {
    set folder [fresh start]
    file mkdir $folder
    foreach name {lin_table.hex lin_sequence.hex lin_table.stamp} {
        set fh [open [file join $folder $name] w]
        puts $fh stale
        close $fh
    }
    ::rsdac::lin::start_files $folder
    set fh [open [file join $folder lin_clock.txt] r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set rises [lmap line $lines {expr {[lindex $line 1] eq "1s" ? [lindex $line 0] : [continue]}}]
    set loads [lmap line $lines {expr {[lindex $line 2] eq "1s" ? [lindex $line 0] : [continue]}}]
    list [llength $rises] [expr {abs([lindex $rises 0] - $hold) < 1e-12}] \
        [expr {abs([lindex $rises end] - 13 * $hold) < 1e-12}] [llength $loads] \
        [expr {[lindex $loads 0] < 0.1 * $hold}] \
        [llength [glob -nocomplain -directory $folder lin_table.hex lin_sequence.hex lin_table.stamp]]
} -result {13 1 1 1 1 0}

test lin-calibrate-1 {a failed calibration leaves no table behind} -body {
    set folder [fresh failed_calibration]
    file mkdir $folder
    ::rsdac::lin::start_files $folder
    set states [file join $folder lin_states.txt]
    set fh [open $states w]
    puts $fh "0 0\n1 garbled"
    close $fh
    list [catch {::rsdac::lin::calibrate_run $states $folder nearest}] \
        [file exists [file join $folder lin_table.hex]] [file exists [file join $folder lin_sequence.hex]]
} -result {1 0 0}

# Read a number with an SI suffix from the deck
proc deck_value {text} {
    regexp {^([0-9.]+)([a-z]?)$} $text -> number suffix
    expr {$number * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9} $suffix]}
}

test lin-deck-1 {the deck's files, method and stop time fit the sampling times} -body {
    set fh [open [file join $root benches lin.sp] r]
    set deck [read $fh]
    close $fh
    regexp -line {^tran \S+ (\S+)} $deck -> stop_time
    regexp -line {input_file = "(\S+)"} $deck -> clock
    regexp -line {^wrdata (\S+) level$} $deck -> states
    regexp -line {^shell .* lin-calibrate -states (\S+) } $deck -> calibrated
    set longest [expr {2 + 2 * $::rsdac::lin::pairs}]
    list [expr {[deck_value $stop_time] > $longest * $hold}] \
        [expr {$clock eq $::rsdac::lin::clock_file}] \
        [expr {$states eq $::rsdac::lin::states_file && $calibrated eq $states}] \
        [regexp -line {^option method=gear$} $deck] \
        [regexp -line {^dc Vstate 0 15 1$} $deck]
} -result {1 1 1 1 1}

# Refuse what the operating-point cross-check cannot use
set check [file join $root benches lin_check.tcl]
proc check_run {args} {
    set failed [catch {exec tclsh $::check {*}$args 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

test lin-check-1 {the cross-check wants a run folder} -body {
    lassign [check_run] code output
    list $code [string match "usage:*" $output]
} -result {1 1}

test lin-check-2 {the cross-check refuses a folder without a run} -body {
    set run [fresh norun]
    file mkdir $run
    lassign [check_run $run] code output
    list $code [string match "*holds no run.sp*" $output]
} -result {1 1}

test lin-check-3 {the cross-check refuses a deck of another bench} -body {
    set run [fresh otherbench]
    file mkdir $run
    set fh [open [file join $run run.sp] w]
    puts $fh "* other\nV1 a 0 1"
    close $fh
    lassign [check_run $run] code output
    list $code [string match "*holds no lin bench*" $output]
} -result {1 1}

# Give operating points that match the currents, with changes by pattern
proc points_for {currents pair changes} {
    lassign [::rsdac::metrics::central 8 0.95] low high
    set op [dict create off 1e-10]
    set k 0
    foreach current $currents {
        dict set op component$k [expr {1e-10 + $current}]
        incr k
    }
    foreach code [list $low $pair [expr {$pair + 1}] $high] {
        dict set op code$code [expr {1e-10 + $code * 1e-7}]
    }
    dict for {name change} $changes {
        dict set op $name [expr {[dict get $op $name] + $change}]
    }
    return $op
}

foreach {name first second} {later 0.3 -0.4 earlier -0.4 0.3} {
    test lin-points-$name "the largest component difference when it comes $name" -body {
        set currents [sample_currents]
        set op [points_for $currents 100 [dict create component2 [expr {$first * 1e-7}] \
            component9 [expr {$second * 1e-7}]]]
        set compared [::rsdac::lin::compare_points $op $currents 1e-7 100]
        list [format %.4f [dict get $compared worst]] [format %.4f [lindex [dict get $compared differences] 2]]
    } -result [list 0.4000 [format %.4f [expr {-$first}]]]
}

test lin-points-dnl {the pair's DNL from the points, by hand} -body {
    set currents [sample_currents]
    set op [points_for $currents 100 [dict create code101 0.25e-7]]
    format %.4f [dict get [::rsdac::lin::compare_points $op $currents 1e-7 100] dnl]
} -result 0.2500

test lin-points-missing {points without the pair's codes fail} -body {
    set currents [sample_currents]
    set op [points_for $currents 100 {}]
    dict unset op code101
    catch {::rsdac::lin::compare_points $op $currents 1e-7 100}
} -result 1

test lin-points-patterns {the patterns name every component, the pair and the ends} -body {
    set numbers {}
    for {set code 0} {$code < 256} {incr code} {
        lappend numbers $code
    }
    set patterns [::rsdac::lin::check_patterns $numbers 100]
    list [llength $patterns] [lrange $patterns 0 3] [lrange $patterns end-7 end]
} -result {40 {off 0 component0 1} {code6 6 code100 100 code101 101 code249 249}}

test lin-points-home {operating points refuse a run without its start-up file} -body {
    set folder [fresh nohome_points]
    file mkdir $folder
    list [catch {::rsdac::lin::operating_points $folder points "* deck\n" {off 0} $folder} message] \
        [string match "*no .spiceinit*" $message]
} -result {1 1}

# Hold the run's clock to the hold
# A folder written under another hold would be sampled in the middle of its
# codes, so judging refuses a clock whose edges lie elsewhere.

# Judge a run after a script changes its clock's lines
# A script that leaves no line removes the clock.
proc clock_run {name change} {
    lassign [calibrated_run $name] folder sequence levels currents
    finish_run $folder $sequence $levels $currents
    set path [file join $folder lin_clock.txt]
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set lines [apply [list {lines} $change] $lines]
    if {[llength $lines]} {
        set fh [open $path w]
        puts $fh [join $lines \n]
        close $fh
    } else {
        file delete $path
    }
    list [catch {::rsdac::lin::judge_run $folder [file join $folder lin_wave.txt]} message] $message
}

# Move the last rising edge of a clock by a time in seconds
proc move_last_rise {lines offset} {
    set index [lindex [lsearch -all -regexp $lines { 1s [01]s$}] end]
    lassign [lindex $lines $index] time clock load
    lset lines $index "[format %.12g [expr {$time + $offset}]] $clock $load"
    return $lines
}

test lin-clock-hold {the clock that the run starts with is taken} -body {
    lassign [clock_run clock_hold {return $lines}] failed
    set failed
} -result 0

foreach {name offset expected} {late-past 2e-12 1 late-under 0.5e-12 0 early-past -2e-12 1} {
    test lin-clock-$name "a clock whose last edge moves by $offset s" -body {
        lassign [clock_run clock_$name "move_last_rise \$lines $offset"] failed message
        list $failed [expr {!$failed || [string match "*lin_clock.txt rises at *, where a hold of 4e-06 s wants 5.2e-05 s" $message]}]
    } -result [list $expected 1]
}

test lin-clock-old {a clock written under the earlier hold of 6 us is refused} -body {
    lassign [clock_run clock_old {
        lmap line $lines {
            lassign $line time clock load
            string cat [format %.6g [expr {$time > 1e-6 ? $time * 1.5 : $time}]] " $clock $load"
        }
    }] failed message
    list $failed [string match "*rises at 6e-06 s, where a hold of 4e-06 s wants 4e-06 s" $message]
} -result {1 1}

test lin-clock-short {a clock without its last edge is refused} -body {
    lassign [clock_run clock_short {lrange $lines 0 end-2}] failed message
    list $failed [string match "*rises 12 times, where the sweep wants 13" $message]
} -result {1 1}

test lin-clock-missing {a run without its clock is refused} -body {
    lassign [clock_run clock_missing {list}] failed message
    list $failed [string match "clock *lin_clock.txt is missing" $message]
} -result {1 1}

foreach {name line} {word {8e-06 1s high} time {8e-6us 1s 0s} short {8e-06 1s} nan {nan 1s 0s}} {
    test lin-clock-garbled-$name "a clock line '$line' is refused" -body {
        lassign [clock_run clock_garbled_$name "linsert \$lines 3 {$line}"] failed message
        list $failed [string match "*lin_clock.txt line 4: '$line' is no time with the states of CLK and LOAD" $message]
    } -result {1 1}
}

test lin-deck-2 {the deck stops within one hold of the longest sweep's last sample} -body {
    set fh [open [file join $root benches lin.sp] r]
    set deck [read $fh]
    close $fh
    regexp -line {^tran \S+ (\S+)} $deck -> stop_time
    set last [expr {(2 + 2 * $::rsdac::lin::pairs) * $hold}]
    expr {[deck_value $stop_time] <= $last + $hold}
} -result 1

cleanupTests
