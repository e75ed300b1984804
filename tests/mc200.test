# Monte Carlo summary tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The three runs of tests/cases/mc200 come from tests/cases/mc200_runs.tcl.
# Their post scripts printed these figures, and their dc logs give these
# full scales:
#
#   sample  dnl_cal_lsb  h8_bits  h10_bits  superposition_lsb  ifs_ua
#   1       0.0383534    7.92325  9.89321   4.76969e-10        25.9
#   2       0.0175073    7.92325  9.92092   3.18103e-10        26.3
#   3       0.0181183    7.92316  9.91723   4.091e-10          25.5
set three [file join $cases mc200 spec]

# Copy the three runs and change them by a script on the copy's folder
proc broken_runs {name change} {
    set folder [fresh $name]
    file mkdir $folder
    file copy [file join $::three lin] [file join $::three dc] $folder
    apply [list {folder} $change] $folder
    return $folder
}

# Write a text file in place of a run's file
proc replace {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Summarise a folder and give the refusal
proc refusal {folder {count 3}} {
    list [catch {::rsdac::mc200::gather $folder $count} message] $message
}

test mc200-1 {the mean and worst of three runs, by hand} -body {
    set rows [dict get [::rsdac::mc200::gather $three 3] rows]
    set summary [::rsdac::mc200::summarise $rows]
    set result {}

    # Sum 0.0383534 + 0.0175073 + 0.0181183 = 0.0739790, mean 0.02465967
    dict with summary dnl_cal_lsb {
        lappend result [format %.8f $mean] $greatest $greatest_sample $least $least_sample
    }

    # Sum 7.92325 + 7.92325 + 7.92316 = 23.76966, mean 7.92322; the tie of
    # samples 1 and 2 keeps sample 1
    dict with summary h8_bits {
        lappend result [format %.5f $mean] $least $least_sample $greatest_sample
    }

    # Sum 9.89321 + 9.92092 + 9.91723 = 29.73136, mean 9.91045333
    dict with summary h10_bits {
        lappend result [format %.8f $mean] $least $least_sample
    }
    dict with summary superposition_lsb {
        lappend result $greatest $greatest_sample
    }

    # Sum 25.9 + 26.3 + 25.5 = 77.7, mean 25.9
    dict with summary ifs_ua {
        lappend result [format %.6f $mean] $least $least_sample $greatest $greatest_sample
    }
    set result
} -result [concat {0.02465967 0.0383534 1 0.0175073 2 7.92322 7.92316 3 1 9.91045333 9.89321 1} \
    {4.76969e-10 1 25.900000 25.5 3 26.3 2}]

# Give rows of one figure with the values in sample order
proc value_rows {values} {
    set rows {}
    set sample 0
    foreach value $values {
        lappend rows [dict create sample [incr sample] x $value]
    }
    return $rows
}

foreach {name values greatest least} {rising {0.3 0.4} 2 1 falling {0.4 0.3} 1 2} {
    test mc200-worst-$name "the greatest and least of unequal values, $name" -body {
        set result [::rsdac::mc200::extremes [value_rows $values] x]
        list [dict get $result greatest_sample] [dict get $result greatest] \
            [dict get $result least_sample] [dict get $result least]
    } -result [list $greatest 0.4 $least 0.3]
}

test mc200-worst-3 {the worst of three is found in the middle} -body {
    set result [::rsdac::mc200::extremes [value_rows {0.1 0.5 0.2}] x]
    list [dict get $result greatest_sample] [dict get $result least_sample]
} -result {2 1}

# Write a lin run whose 117-unit component is off by a fraction error but
# whose table was calibrated on the nominal components, stamped with the
# run's own currents. The nominal table takes that component for codes 117
# and up, so with a = 117 error / 243 the end-point INL grows to
# 132 a / (1 + a) at code 117, and the step from 116 to 117 is
# 117 error 242 / (243 + 117 error) LSB.
proc nominal_table_run {name error} {
    set folder [fresh $name]
    file mkdir $folder
    set unit 1e-7
    set nominal [::rsdac::weights::nominal un 8]
    set currents [lmap weight $nominal {
        expr {$weight * $unit * ($weight == 117 ? 1.0 + $error : 1.0)}
    }]
    set lines [list "0 1e-10"]
    set state 1
    foreach current $currents {
        lappend lines "$state [format %.12g [expr {1e-10 + $current}]]"
        incr state
    }
    replace [file join $folder lin_states.txt] [join $lines \n]\n
    set path [file join $folder lin_components.txt]
    replace $path "bits 8\ngrouping un\n[join [lmap current $currents {format %.12g $current}] \n]\n"
    set components [::rsdac::files::components $path]
    set numbers [::rsdac::calibrate::assemblies $nominal 8 8 dnl 4]
    set rom [::rsdac::calibrate::rom $components 8 $numbers]
    replace [file join $folder lin_table.hex] $rom
    replace [file join $folder lin_table.stamp] [::rsdac::calibrate::stamp $path $components 8 $rom dnl 4]
    return $folder
}

test mc200-inl {the predicted INL and DNL of a nominal table, by hand} -body {
    set error 0.006
    set a [expr {117.0 * $error / 243.0}]
    set result [::rsdac::mc200::predict [nominal_table_run inl $error]]
    list [format %.6f [dict get $result inl_max]] [dict get $result inl_max_code] \
        [format %.6f [dict get $result dnl_max]] [dict get $result dnl_max_code]
} -result [list [format %.6f [expr {132.0 * 117 * 0.006 / 243.0 / (1.0 + 117 * 0.006 / 243.0)}]] \
    117 [format %.6f [expr {117.0 * 0.006 * 242.0 / (243.0 + 117.0 * 0.006)}]] 116]

test mc200-swept {the swept points of a run that follows superposition lie on its prediction} -body {
    set run [file join $three lin tt_temp_27.0_sample_1]
    set prediction [::rsdac::mc200::predict $run]
    set sweep [::rsdac::mc200::swept $run [dict get $prediction levels]]
    set low [dict get $prediction low]
    set worst 0.0
    foreach {code dnl} [dict get $sweep dnl] {
        set worst [expr {max($worst, abs($dnl - [lindex [dict get $prediction dnl] $code-$low]))}]
    }
    foreach {code inl} [dict get $sweep inl] {
        set worst [expr {max($worst, abs($inl - [lindex [dict get $prediction inl] $code-$low]))}]
    }
    list [expr {$worst < 1e-6}] [expr {[llength [dict get $sweep inl]] / 2}] [expr {[llength [dict get $sweep dnl]] / 2}]
} -result {1 14 6}

test mc200-command {the command line writes the summary, the samples and the plot script} -body {
    set out [fresh command_out]
    set plots [fresh command_plots]
    lassign [run mc-summary -runs $three -samples 3 -commit abc1234 -command "signoff sim x" \
        -plots $plots -out $out] code output
    set fh [open [file join $out summary.md] r]
    set summary [read $fh]
    close $fh
    lassign [::rsdac::mc200::read_samples [file join $out samples.txt]] run rows
    set fh [open [file join $plots predicted.dat] r]
    set worst 0.0
    foreach line [split [string trim [read $fh]] \n] {
        if {[llength $line] == 3} {
            set worst [expr {max($worst, abs([lindex $line 2]))}]
        }
    }
    close $fh
    list $code [string match "*| dnl_cal_lsb | LSB | 0.0246597 | 0.0175073 (2) | **0.0383534 (1)** |*" \
        $summary] [string match "*Run: 3 samples at tt and 27 C, commit abc1234, `signoff sim x`.*" \
        $summary] [dict get $run commit] [llength $rows] [format %.7f $worst] \
        [file exists [file join $plots mc200.gp]] [string match "*read 3 of 3 samples*" $output]
} -result {0 1 1 abc1234 3 0.0383534 1 1}

test mc200-refuse-1 {a folder with a dc run missing is refused} -body {
    refusal [broken_runs no_dc {file delete -force [file join $folder dc tt_temp_27.0_sample_2]}]
} -match glob -result {1 {the dc run of sample 2 is missing from *}}

test mc200-refuse-2 {a folder with a lin run missing is refused} -body {
    refusal [broken_runs no_lin {file delete -force [file join $folder lin tt_temp_27.0_sample_3]}]
} -match glob -result {1 {the lin run of sample 3 is missing from *}}

test mc200-refuse-3 {a run whose post script failed is refused} -body {
    refusal [broken_runs post_failed {
        replace [file join $folder lin tt_temp_27.0_sample_2 post.log] \
            "rsdac lin-figures: the references fall over the central range, so the LSB is -0.001\n"
    }]
} -match glob -result {1 {*sample_2/post.log line 1: 'rsdac lin-figures: *' is no figure, so the post script failed or its output is garbled}}

test mc200-refuse-4 {a garbled figure line is refused} -body {
    refusal [broken_runs garbled_figure {
        set path [file join $folder lin tt_temp_27.0_sample_3 post.log]
        set fh [open $path r]; set text [read $fh]; close $fh
        replace $path [string map {{h8_bits = 7.92316} {h8_bits = 7.92x16}} $text]
    }]
} -match glob -result {1 {*sample_3/post.log: h8_bits = '7.92x16' is not a finite number}}

test mc200-refuse-5 {a garbled full scale is refused} -body {
    refusal [broken_runs garbled_dc {
        replace [file join $folder dc tt_temp_27.0_sample_1 run.log] "ifs_ua = 2.59e+01x\n"
    }]
} -match glob -result {1 {*sample_1/run.log: ifs_ua = '2.59e+01x' is not a finite number}}

test mc200-refuse-5b {a full scale of -1e301 is refused} -body {
    refusal [broken_runs huge_dc {
        replace [file join $folder dc tt_temp_27.0_sample_1 run.log] "ifs_ua = -1e301\n"
    }]
} -match glob -result {1 {*sample_1/run.log: ifs_ua = '-1e301' is not a finite number}}

test mc200-refuse-6 {a run whose post script did not run is refused} -body {
    refusal [broken_runs no_post {file delete [file join $folder lin tt_temp_27.0_sample_1 post.log]}]
} -match glob -result {1 {*post.log is missing, so the run's post script did not run}}

test mc200-refuse-7 {a dc log without full scale is refused} -body {
    refusal [broken_runs no_full_scale {
        replace [file join $folder dc tt_temp_27.0_sample_3 run.log] "Error: no convergence\n"
    }]
} -match glob -result {1 {*run.log holds 0 lines of ifs_ua, where one belongs}}

test mc200-refuse-8 {a folder with more samples than asked for is refused} -body {
    refusal $three 2
} -match glob -result {1 {* holds sample 3, outside the 2 samples asked for}}

test mc200-refuse-9 {a post script whose prediction is not the run's table is refused} -body {
    refusal [broken_runs foreign_post {
        set path [file join $folder lin tt_temp_27.0_sample_2 post.log]
        set fh [open $path r]; set text [read $fh]; close $fh
        replace $path [string map {{dnl_predicted_lsb = 0.0175073} {dnl_predicted_lsb = 0.0275073}} $text]
    }]
} -match glob -result {1 {*: the run's table predicts |DNL| 0.0175073 LSB, but its post script printed 0.0275073 LSB}}

test mc200-refuse-10 {runs at two temperatures are refused} -body {
    refusal [broken_runs two_temps {
        file rename [file join $folder lin tt_temp_27.0_sample_3] \
            [file join $folder lin tt_temp_85.0_sample_3]
    }]
} -match glob -result {1 {* holds runs at 2 corners and temperatures; a summary takes one}}

test mc200-refuse-11 {a stray folder among the runs is refused} -body {
    refusal [broken_runs stray {file mkdir [file join $folder dc notes]}]
} -match glob -result {1 {*/dc/notes is no run folder of the form CORNER_temp_TEMP_sample_N}}

test mc200-refuse-12 {the command line writes nothing for a refused folder} -body {
    set out [fresh refused_out]
    set folder [broken_runs command_refused {
        file delete -force [file join $folder dc tt_temp_27.0_sample_2]
    }]
    lassign [run mc-summary -runs $folder -samples 3 -commit abc1234 -command x \
        -plots [fresh refused_plots] -out $out] code output
    list $code [file exists $out] [string match "*the dc run of sample 2 is missing*" $output]
} -result {1 0 1}

# Write a samples file with its lines changed by a script on the list
proc samples_file {name change} {
    set rows [dict get [::rsdac::mc200::gather $::three 3] rows]
    set run [dict create commit abc1234 command x corner tt temp 27 samples 3]
    set lines [split [string trimright [::rsdac::mc200::samples_text src $run $rows] \n] \n]
    set lines [apply [list {lines} $change] $lines]
    scratch_file $name.txt [join $lines \n]\n
}

test mc200-samples-1 {a samples file reads back as it was written} -body {
    lassign [::rsdac::mc200::read_samples [samples_file round {set lines}]] run rows
    list [dict get $run samples] [dict get [lindex $rows 2] ifs_ua] [dict get [lindex $rows 0] dnl_cal_lsb]
} -result {3 25.5 0.0383534}

test mc200-samples-2 {a garbled sample is refused} -body {
    set path [samples_file garbled {lset lines end [string map {25.5 25.5x} [lindex $lines end]]}]
    list [catch {::rsdac::mc200::read_samples $path} message] $message
} -match glob -result {1 {*line 10: ifs_ua = '25.5x' is not a finite number}}

test mc200-samples-3 {a samples file with a sample missing is refused} -body {
    set path [samples_file gap {lreplace $lines 8 8}]
    list [catch {::rsdac::mc200::read_samples $path} message] $message
} -match glob -result {1 {*line 9: sample 3 where sample 2 belongs}}

test mc200-samples-4 {a samples file cut short of its count is refused} -body {
    set path [samples_file cut {lrange $lines 0 end-1}]
    list [catch {::rsdac::mc200::read_samples $path} message] $message
} -match glob -result {1 {*holds 2 samples, where its header gives 3}}

test mc200-histogram {values fall into bins of equal width} -body {
    ::rsdac::mc200::histogram {4 0 1 3 2} 2
} -result {2.0 {{1.0 2} {3.0 3}}}

cleanupTests
