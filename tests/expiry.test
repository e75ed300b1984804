# Table expiry post script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set unit 1e-7
set off 1e-10

# Write a states file from a list of temperatures and component lists
# Each line holds the state, the temperature, the state again and the current,
# as wrdata writes them.
proc states_text {temperatures sets} {
    set lines {}
    foreach temperature $temperatures currents $sets {
        lappend lines [format "%g %g %g %.12g" 0 $temperature 0 $::off]
        set state 1
        foreach current $currents {
            lappend lines [format "%g %g %g %.12g" $state $temperature $state [expr {$::off + $current}]]
            incr state
        }
    }
    return [join $lines \n]\n
}

# Give the nominal components, with the 117-unit one scaled by 1 + error
proc nominal_currents {{error 0.0}} {
    set result {}
    foreach weight [::rsdac::weights::nominal un 8] {
        set current [expr {$weight * $::unit}]
        if {$weight == 117} {
            set current [expr {$current * (1.0 + $error)}]
        }
        lappend result $current
    }
    return $result
}

# Give the largest |DNL| of a nominal table with the 117-unit component off
# by error. The table takes that component for codes 117 and up, so the step
# from 116 to 117 grows by 117 error units, and the end codes 6 and 249 carry
# the same shift over 243 steps.
proc hand_dnl {error} {
    expr {117.0 * $error * 242.0 / (243.0 + 117.0 * $error)}
}

test expiry-1 {a nominal table used where the 117-unit component has moved, by hand} -body {
    set path [scratch_file hand.txt [states_text {-40 22.5 85} \
        [list [nominal_currents] [nominal_currents 0.002] [nominal_currents 0.006]]]]
    lassign [::rsdac::expiry::judge_run $path 12.5] result temperatures rows
    list $temperatures [format %.6f [lindex $rows 0 0]] \
        [expr {abs([lindex $rows 0 1] - [hand_dnl 0.002]) < 1e-9}] \
        [expr {abs([lindex $rows 0 2] - [hand_dnl 0.006]) < 1e-9}]
} -result {{-40.0 22.5 85.0} 0.000000 1 1}

# Give the components at each temperature of the bench's sweep
# The 117-unit component moves linearly from the coldest to the hottest.
proc sweep_sets {error} {
    set sets {}
    set temperatures [::rsdac::expiry::sweep]
    set count [llength $temperatures]
    for {set k 0} {$k < $count} {incr k} {
        lappend sets [nominal_currents [expr {$error * $k / ($count - 1.0)}]]
    }
    return [list $temperatures $sets]
}

test expiry-2 {the command line prints the figures and writes the matrix} -body {
    set folder [fresh command]
    file mkdir $folder
    set fh [open [file join $folder expiry_states.txt] w]
    puts -nonewline $fh [states_text {*}[sweep_sets 0.006]]
    close $fh
    lassign [run expiry-figures -folder $folder -within 0] code output
    set printed [figures $output]
    set fh [open [file join $folder expiry_matrix.txt] r]
    set matrix [split [string trim [read $fh]] \n]
    close $fh
    list $code [dict get $printed span_c] [llength $matrix] [lindex [lindex $matrix 2] end] \
        [expr {[dict get $printed dnl_far_lsb] >= [hand_dnl 0.006] - 1e-6}]
} -result [list 0 125 13 [format %.6f [hand_dnl 0.006]] 1]

# Run the command line on the sweep's states with lines changed by a script
proc sweep_refusal {name change} {
    set folder [fresh $name]
    file mkdir $folder
    set lines [split [string trimright [states_text {*}[sweep_sets 0.006]] \n] \n]
    set lines [apply [list {lines} $change] $lines]
    set fh [open [file join $folder expiry_states.txt] w]
    puts $fh [join $lines \n]
    close $fh
    run expiry-figures -folder $folder -within 25
}

test expiry-sweep-1 {a sweep cut at a block boundary is refused} -body {
    lassign [sweep_refusal cut_block {lrange $lines 0 [expr {4 * 16 - 1}]}] code output
    list $code [string match "*expiry_states.txt holds no block at 10 C; the sweep runs from -40 C to 85 C in 11 temperatures*" $output]
} -result {1 1}

test expiry-sweep-2 {a sweep with a temperature missing inside is refused} -body {
    lassign [sweep_refusal gap {lreplace $lines [expr {5 * 16}] [expr {6 * 16 - 1}]}] code output
    list $code [string match "*expiry_states.txt holds no block at 22.5 C*" $output]
} -result {1 1}

test expiry-sweep-3 {a sweep with a state missing is refused} -body {
    lassign [sweep_refusal state_gap {lreplace $lines [expr {3 * 16 + 9}] [expr {3 * 16 + 9}]}] code output
    list $code [string match "*expiry_states.txt line 58: state 10 where state 9 belongs*" $output]
} -result {1 1}

test expiry-sweep-4 {a sweep with a temperature too many is refused} -body {
    lassign [sweep_refusal extra {
        concat $lines [lmap line [lrange $lines end-15 end] {
            lreplace $line 1 1 97.5
        }]
    }] code output
    list $code [string match "*expiry_states.txt holds 12 temperatures, where the sweep has 11*" $output]
} -result {1 1}

test expiry-sweep-5 {the bench's sweep runs from -40 C to 85 C in steps of 12.5 C} -body {
    set temperatures [::rsdac::expiry::sweep]
    list [llength $temperatures] [lindex $temperatures 0] [lindex $temperatures 1] [lindex $temperatures end]
} -result {11 -40.0 -27.5 85.0}

# Summarise crafted matrices over four temperatures 12.5 C apart
set grid {0.0 12.5 25.0 37.5}
proc crafted {changes} {
    set rows {}
    for {set c 0} {$c < 4} {incr c} {
        set row {}
        for {set t 0} {$t < 4} {incr t} {
            lappend row 0.1
        }
        lappend rows $row
    }
    foreach {c t dnl} $changes {
        lset rows $c $t $dnl
    }
    return $rows
}

foreach {name dnl hold} {past 0.5001 12.5 under 0.5 37.5} {
    test expiry-limit-$name "a table $dnl LSB off at a change of 25 C" -body {
        set result [::rsdac::expiry::summary $grid [crafted [list 0 2 $dnl]] 12.5]
        dict get $result hold_c
    } -result $hold
}

test expiry-within-1 {a change just past the stated one is left out} -body {
    set result [::rsdac::expiry::summary $grid [crafted {1 2 0.3 1 3 0.9}] 12.5]
    list [dict get $result dnl_within_lsb] [dict get $result within_made_c] [dict get $result within_used_c]
} -result {0.3 12.5 25.0}

# Pick from unequal values in both orders
foreach {name first second made used} {later 0.3 0.4 25.0 12.5 earlier 0.4 0.3 12.5 25.0} {
    test expiry-worst-$name "the worst table within the change when it comes $name" -body {
        set result [::rsdac::expiry::summary $grid [crafted [list 1 2 $first 2 1 $second]] 12.5]
        list [dict get $result dnl_within_lsb] [dict get $result within_made_c] [dict get $result within_used_c]
    } -result [list 0.4 $made $used]

    test expiry-hold-$name "the least breaking change when it comes $name" -body {
        set near [list 3 1 0.7]
        set far [list 0 3 0.8]
        set changes [expr {$first < $second ? [concat $near $far] : [concat $far $near]}]
        dict get [::rsdac::expiry::summary $grid [crafted $changes] 12.5] hold_c
    } -result 12.5

    test expiry-far-$name "the far figure when the larger end comes $name" -body {
        dict get [::rsdac::expiry::summary $grid [crafted [list 0 3 $first 3 0 $second]] 0] dnl_far_lsb
    } -result 0.4
}

test expiry-fresh-1 {a table that fails at its own temperature holds no change} -body {
    set result [::rsdac::expiry::summary $grid [crafted {2 2 0.6}] 12.5]
    list [dict get $result hold_c] [dict get $result dnl_fresh_lsb] [dict get $result dnl_within_lsb]
} -result {0.0 0.6 0.6}

# Refuse missing and garbled input
proc refusal {name text} {
    set path [scratch_file $name.txt $text]
    list [catch {::rsdac::expiry::judge_run $path 12.5} message] $message
}
set good [states_text {-40 85} [list [nominal_currents] [nominal_currents]]]

test expiry-refuse-1 {missing states are refused} -body {
    lassign [list [catch {::rsdac::expiry::judge_run [fresh none.txt] 12.5} message] $message] failed message
    list $failed [string match "*is missing or unreadable*" $message]
} -result {1 1}

test expiry-refuse-2 {a line of three words is refused} -body {
    lassign [refusal three [string map {"0 -40 0 " "0 -40 "} $good]] failed message
    list $failed [string match "*expected a state, a temperature*" $message]
} -result {1 1}

test expiry-refuse-3 {a current that is no number is refused} -body {
    lassign [refusal nan [regsub {(?n)^3 85 3 \S+$} $good {3 85 3 nan}]] failed message
    list $failed [string match "*'nan' is not a finite number*" $message]
} -result {1 1}

test expiry-refuse-4 {a state out of order is refused} -body {
    lassign [refusal order [regsub {(?n)^4 -40 4 } $good {5 -40 5 }]] failed message
    list $failed [string match "*state 5 where state 4 belongs*" $message]
} -result {1 1}

test expiry-refuse-5 {a temperature that falls is refused} -body {
    set text [states_text {85 -40} [list [nominal_currents] [nominal_currents]]]
    lassign [refusal falls $text] failed message
    list $failed [string match "*temperature -40 does not rise*" $message]
} -result {1 1}

test expiry-refuse-6 {a temperature that changes inside a block is refused} -body {
    lassign [refusal inside [regsub {(?n)^7 -40 7 } $good {7 -30 7 }]] failed message
    list $failed [string match "*temperature -30 changes inside a block*" $message]
} -result {1 1}

test expiry-refuse-7 {states cut inside a block are refused} -body {
    lassign [refusal cut [join [lrange [split $good \n] 0 25] \n]] failed message
    list $failed [string match "*ends inside a block of 16 states*" $message]
} -result {1 1}

test expiry-refuse-8 {a single temperature is refused} -body {
    lassign [refusal single [states_text {27} [list [nominal_currents]]]] failed message
    list $failed [string match "*holds 1 temperature, and expiry needs two*" $message]
} -result {1 1}

test expiry-refuse-9 {a garbled change of temperature is refused} -body {
    set path [scratch_file within.txt $good]
    list [catch {::rsdac::expiry::judge_run $path twelve} message] \
        [string match "*-within must be a change*" $message]
} -result {1 1}

test expiry-refuse-10 {the command line fails without a folder} -body {
    lassign [run expiry-figures -within 12.5 -folder [fresh nofolder]] code output
    list $code [string match "*is missing or unreadable*" $output]
} -result {1 1}

test expiry-refuse-11 {a matrix of the wrong size is refused} -body {
    list [catch {::rsdac::expiry::summary $grid [lrange [crafted {}] 0 2] 12.5} message] \
        [string match "*3 rows for 4 temperatures*" $message]
} -result {1 1}

# Refuse what the operating-point cross-check cannot use
set check [file join $root benches expiry_check.tcl]
proc check_run {args} {
    set failed [catch {exec tclsh $::check {*}$args 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}
proc check_folder {name deck} {
    set folder [fresh $name]
    file mkdir [file join $folder spec expiry run]
    set run [file join $folder spec expiry run]
    set fh [open [file join $run run.sp] w]
    puts -nonewline $fh $deck
    close $fh
    set fh [open [file join $run expiry_states.txt] w]
    puts -nonewline $fh [states_text {-40 85} [list [nominal_currents] [nominal_currents 0.006]]]
    close $fh
    return $run
}

test expiry-check-1 {the cross-check wants a folder and two temperatures} -body {
    lassign [check_run only_folder] code output
    list $code [string match "usage:*" $output]
} -result {1 1}

test expiry-check-2 {the cross-check refuses a deck of another bench} -body {
    set run [check_folder other "* other\n.temp 27\nV1 a 0 1\n"]
    lassign [check_run $run 85 -40] code output
    list $code [string match "*holds no expiry bench*" $output]
} -result {1 1}

test expiry-check-3 {the cross-check refuses a temperature outside the sweep} -body {
    set run [check_folder outside "* expiry\n.temp 27\nVdd vdd 0 {vdd}\n"]
    lassign [check_run $run 85 27] code output
    list $code [string match "*holds no temperature 27*" $output]
} -result {1 1}

test expiry-check-4 {the cross-check refuses a run without its start-up file} -body {
    set run [check_folder nohome "* expiry\n.temp 27\nVdd vdd 0 {vdd}\n"]
    lassign [check_run $run -40 85] code output
    list $code [string match "*no .spiceinit*" $output] \
        [string match "*predicted |DNL| [format %.4f [hand_dnl 0.006]] LSB at 116, 117*" $output]
} -result {1 1 1}

test expiry-check-5 {the cross-check refuses a folder without a run} -body {
    set run [fresh norun]
    file mkdir $run
    lassign [check_run $run -40 85] code output
    list $code [string match "*holds no run.sp*" $output]
} -result {1 1}

# Summarise matrices of several runs
set summary_script [file join $root benches expiry_table.tcl]
proc summary_run {folder} {
    set failed [catch {exec tclsh $::summary_script $folder 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}
proc matrix_folder {name runs} {
    set folder [fresh $name]
    foreach {run text} $runs {
        file mkdir [file join $folder $run]
        set fh [open [file join $folder $run expiry_matrix.txt] w]
        puts -nonewline $fh "# matrix\nused -40.0 -27.5\n$text"
        close $fh
    }
    return $folder
}

foreach {name first second where} {later 0.3 0.6 {tt sample 2} earlier 0.6 0.3 {tt sample 1}} {
    test expiry-table-$name "the worst run at a change when it comes $name" -body {
        set folder [matrix_folder table_$name [list tt_sample_1 "-40.0 0.01 $first\n-27.5 0.02 0.03\n" \
            tt_sample_2 "-40.0 0.01 $second\n-27.5 0.02 0.03\n"]]
        lassign [summary_run $folder] code output
        list $code [lindex [split $output \n] end]
    } -result [list 0 "| 12.5 C | 0.6000 LSB | $where, -40.0 C to -27.5 C | 1 of 2 |"]
}

test expiry-table-limit {a run just past 0.5 LSB is counted and one at 0.5 is not} -body {
    set folder [matrix_folder table_limit [list tt_sample_1 "-40.0 0.01 0.5\n-27.5 0.02 0.03\n" \
        tt_sample_2 "-40.0 0.01 0.5001\n-27.5 0.02 0.03\n"]]
    lassign [summary_run $folder] code output
    list $code [string match "*| 1 of 2 |" $output]
} -result {0 1}

test expiry-table-refuse-1 {a garbled matrix is refused} -body {
    set folder [matrix_folder table_garbled [list tt_sample_1 "-40.0 0.01 x\n-27.5 0.02 0.03\n"]]
    lassign [summary_run $folder] code output
    list $code [string match "*which is no row of numbers*" $output]
} -result {1 1}

test expiry-table-refuse-2 {a run without a matrix is refused} -body {
    set folder [fresh table_empty]
    file mkdir [file join $folder tt_sample_1]
    lassign [summary_run $folder] code output
    list $code [string match "*holds no expiry_matrix.txt*" $output]
} -result {1 1}

test expiry-table-refuse-3 {a folder without runs is refused} -body {
    lassign [summary_run [fresh table_none]] code output
    list $code [string match "*holds no run folders*" $output]
} -result {1 1}

test expiry-table-refuse-4 {a matrix without its temperatures of use is refused} -body {
    set folder [fresh table_headless]
    file mkdir [file join $folder tt_sample_1]
    set fh [open [file join $folder tt_sample_1 expiry_matrix.txt] w]
    puts -nonewline $fh "# matrix\n-40.0 0.01 0.3\n-27.5 0.02 0.03\n"
    close $fh
    lassign [summary_run $folder] code output
    list $code [string match "*begins '-40.0 0.01 0.3', not the temperatures where the tables are used*" $output]
} -result {1 1}

test expiry-table-refuse-5 {a matrix row of the wrong length is refused} -body {
    set folder [matrix_folder table_short [list tt_sample_1 "-40.0 0.01\n-27.5 0.02 0.03\n"]]
    lassign [summary_run $folder] code output
    list $code [string match "*holds '-40.0 0.01', which is no row of numbers*" $output]
} -result {1 1}

# Run the bench's deck on a stand-in block
# The stand-in draws (k + 1) * 100 nA from SEL[k], 0.4 % more per C, and a
# leakage of 100 pA, so every state's current at every temperature is known.
proc stand_in_run {name edits} {
    set fh [open [file join $::root benches expiry.sp] r]
    set deck [read $fh]
    close $fh
    set ports [lmap k {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0} {format "SEL\[%d\]" $k}]
    set lines [list ".param vdd=1.2" ".subckt rs_idac8 VDD VSS IREF IOUT [join $ports]" \
        "Rref IREF VSS 100k"]
    for {set k 0} {$k < 15} {incr k} {
        lappend lines "B$k IOUT VSS I = v(SEL\[$k\]) / {vdd} * [expr {$k + 1}]e-7\
            * (1 + 0.004 * (temper - 27))"
    }
    lappend lines "Bleak IOUT VSS I = 1e-10 * (1 + 0.01 * (temper - 27))" ".ends"
    set deck [string map [list "\n.control\n" "\n[join $lines \n]\n.control\n"] $deck]
    foreach {from to} $edits {
        if {[string first $from $deck] < 0} {
            error "the expiry deck holds no '$from'"
        }
        set deck [string map [list $from $to] $deck]
    }
    set folder [fresh $name]
    file mkdir $folder
    set fh [open [file join $folder run.sp] w]
    puts -nonewline $fh $deck
    close $fh
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    return [list $folder $output]
}

# Give the stand-in's current in a state at a temperature
proc stand_in_current {state temperature} {
    set leakage [expr {1e-10 * (1 + 0.01 * ($temperature - 27))}]
    expr {$leakage + $state * 1e-7 * (1 + 0.004 * ($temperature - 27))}
}

test expiry-deck-1 {the bench writes each temperature's states in the order the post script reads} -body {
    lassign [stand_in_run deck_order {}] folder output
    set path [file join $folder $::rsdac::expiry::states_file]
    set blocks [::rsdac::expiry::read_states $path]
    set temperatures [lmap block $blocks {lindex $block 0}]
    ::rsdac::expiry::check_sweep $path $temperatures [::rsdac::expiry::sweep]
    set worst 0.0
    foreach block $blocks {
        lassign $block temperature levels
        for {set state 0} {$state < 16} {incr state} {
            set expected [stand_in_current $state $temperature]
            set worst [expr {max($worst, abs([lindex $levels $state] - $expected) / $expected)}]
        }
    }
    list [llength $blocks] [expr {$worst < 1e-6}]
} -result {11 1}

test expiry-deck-2 {a sweep one temperature short writes no states} -body {
    lassign [stand_in_run deck_short {"dc temp 85 -40 -12.5" "dc temp 85 -27.5 -12.5"}] folder output
    list [file exists [file join $folder $::rsdac::expiry::states_file]] \
        [string match "*expiry: the sweep stopped after 160 points*" $output]
} -result {0 1}

cleanupTests
