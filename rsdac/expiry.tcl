# Table expiry steps

namespace eval ::rsdac::expiry {
    # Name the run's file
    variable states_file expiry_states.txt

    # Count the states of each temperature
    # State 0 has every component off, and state k + 1 turns on component k
    # alone.
    variable states 16

    # Set the bench's sweep of temperature in C
    variable coldest -40.0
    variable hottest 85.0
    variable step 12.5

    # Calibrate as the block does
    variable bits 8
    variable grouping un
    variable delta 0.95
    variable criterion dnl
    variable candidates 4
    variable limit 0.5
}

# Read the states that the expiry bench wrote
# wrdata writes the state as its scale before each vector, so a line holds
# the state, the temperature, the state again and the output current. The
# temperatures rise block by block, and each block holds every state once,
# in order. Anything else is refused.
proc ::rsdac::expiry::read_states {path} {
    variable states
    set what "state file"
    set rows [::rsdac::files::numeric_rows $path $what 4 \
        "a state, a temperature, the state and a current"]
    set blocks {}
    set levels {}
    set number 0
    foreach row $rows {
        incr number
        lassign $row state temperature repeated current

        # Check the state's place in its block
        set expected [expr {($number - 1) % $states}]
        if {abs($state - $expected) > 1e-6 || abs($repeated - $expected) > 1e-6} {
            ::rsdac::refuse "$what $path line $number: state [format %g $state] where state $expected belongs"
        }
        if {$expected == 0} {
            if {[llength $blocks] && $temperature <= [lindex $blocks end 0] + 1e-6} {
                ::rsdac::refuse "$what $path line $number: temperature [format %g $temperature] does not rise"
            }
            lappend blocks [list $temperature {}]
            set levels {}
        } elseif {abs($temperature - [lindex $blocks end 0]) > 1e-6} {
            ::rsdac::refuse "$what $path line $number: temperature [format %g $temperature] changes inside a block"
        }
        lappend levels $current
        lset blocks end 1 $levels
    }
    if {[llength $levels] != $states} {
        ::rsdac::refuse "$what $path ends inside a block of $states states"
    }
    if {[llength $blocks] < 2} {
        ::rsdac::refuse "$what $path holds [llength $blocks] temperature, and expiry needs two"
    }
    return $blocks
}

# Give the component currents of one block
# Each is its state's current less state 0's, so the off switches' leakage
# cancels as on the lin bench.
proc ::rsdac::expiry::components {levels} {
    set off [lindex $levels 0]
    return [lmap level [lrange $levels 1 end] {expr {$level - $off}}]
}

# Give the largest |DNL| of each table at each temperature
# Row c holds the table calibrated at temperature c, column t its largest
# |DNL| over the central codes, predicted from the components at
# temperature t.
proc ::rsdac::expiry::matrix {blocks} {
    variable bits
    variable grouping
    variable delta
    variable criterion
    variable candidates
    set sets {}
    foreach block $blocks {
        set currents [components [lindex $block 1]]
        lappend sets [dict create bits $bits grouping $grouping \
            nominal [::rsdac::weights::nominal $grouping $bits] \
            weights [::rsdac::study::scale $currents $bits] values $currents]
    }
    set rows {}
    foreach calibrated $sets {
        set numbers [::rsdac::calibrate::assemblies [dict get $calibrated weights] $bits $bits \
            $criterion $candidates]
        set count [llength [dict get $calibrated weights]]
        set table [dict create resolution $bits \
            assemblies [lmap number $numbers {::rsdac::search::assembly_string $number $count}]]
        set row {}
        foreach used $sets {
            set result [::rsdac::metrics::linearity [::rsdac::metrics::references $used $table] \
                $bits $delta]
            lappend row [dict get $result dnl_max]
        }
        lappend rows $row
    }
    return $rows
}

# Summarise the matrix
# within_lsb is the largest |DNL| of any table used at most within degrees
# from where it was made, and hold_c the largest change of temperature up to
# which every table keeps the limit. With no table past the limit, hold_c
# is the largest change that the sweep spans.
proc ::rsdac::expiry::summary {temperatures rows within} {
    variable limit
    set count [llength $temperatures]
    if {[llength $rows] != $count} {
        ::rsdac::refuse "the matrix has [llength $rows] rows for $count temperatures"
    }
    set within_lsb -1.0
    set fresh_lsb -1.0
    set breaking {}
    set span 0.0
    for {set c 0} {$c < $count} {incr c} {
        set row [lindex $rows $c]
        if {[llength $row] != $count} {
            ::rsdac::refuse "matrix row $c has [llength $row] columns for $count temperatures"
        }
        for {set t 0} {$t < $count} {incr t} {
            set change [expr {abs([lindex $temperatures $t] - [lindex $temperatures $c])}]
            set dnl [lindex $row $t]
            set span [expr {max($span, $change)}]

            # Keep the worst table within the stated change
            if {$change <= $within + 1e-6 && $dnl > $within_lsb} {
                set within_lsb $dnl
                set within_made [lindex $temperatures $c]
                set within_used [lindex $temperatures $t]
            }
            if {$c == $t} {
                set fresh_lsb [expr {max($fresh_lsb, $dnl)}]
            }
            if {$dnl > $limit && ($breaking eq {} || $change < $breaking)} {
                set breaking $change
            }
        }
    }

    # Find the largest change below the first that breaks the limit
    set hold 0.0
    for {set c 0} {$c < $count} {incr c} {
        for {set t 0} {$t < $count} {incr t} {
            set change [expr {abs([lindex $temperatures $t] - [lindex $temperatures $c])}]
            if {($breaking eq {} || $change < $breaking - 1e-6) && $change > $hold} {
                set hold $change
            }
        }
    }
    set far [expr {max([lindex $rows 0 end], [lindex $rows end 0])}]
    return [dict create dnl_within_lsb $within_lsb within_made_c $within_made \
        within_used_c $within_used dnl_fresh_lsb $fresh_lsb dnl_far_lsb $far hold_c $hold \
        span_c $span]
}

# Give the temperatures of the bench's sweep
proc ::rsdac::expiry::sweep {} {
    variable coldest
    variable hottest
    variable step
    set result {}
    for {set k 0} {$coldest + $k * $step <= $hottest + 1e-6} {incr k} {
        lappend result [expr {$coldest + $k * $step}]
    }
    return $result
}

# Hold a run's temperatures to the sweep
# A nested sweep that fails at one temperature leaves the whole blocks before
# it, so a short file must be refused, not judged on what it holds.
proc ::rsdac::expiry::check_sweep {path temperatures expected} {
    foreach temperature $expected {
        set found 0
        foreach held $temperatures {
            if {abs($held - $temperature) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {
            ::rsdac::refuse [format "state file %s holds no block at %g C; the sweep runs\
                from %g C to %g C in %d temperatures" $path $temperature [lindex $expected 0] \
                [lindex $expected end] [llength $expected]]
        }
    }
    if {[llength $temperatures] != [llength $expected]} {
        ::rsdac::refuse [format "state file %s holds %d temperatures, where the sweep has %d" \
            $path [llength $temperatures] [llength $expected]]
    }
}

# Judge a finished expiry run
# expected lists the temperatures that the run must hold, or is empty.
proc ::rsdac::expiry::judge_run {path within {expected {}}} {
    if {![string is double -strict $within] || $within < 0} {
        ::rsdac::refuse "-within must be a change of temperature of at least 0, not '$within'"
    }
    set blocks [read_states $path]
    set temperatures [lmap block $blocks {lindex $block 0}]
    if {[llength $expected]} {
        check_sweep $path $temperatures $expected
    }
    set rows [matrix $blocks]
    return [list [summary $temperatures $rows $within] $temperatures $rows]
}

# Gather the worst table at each change of temperature
# folder holds one run folder a sample, each with the matrix that
# expiry-figures wrote. Gives the count of runs and, for each change in C
# in rising order, the largest |DNL|, its run, where its table was made and
# used, and the count of runs with a table past the limit at that change.
proc ::rsdac::expiry::table {folder} {
    variable limit
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $folder *]]]
    if {![llength $folders]} {
        ::rsdac::refuse "$folder holds no run folders"
    }
    set worst {}
    set failing {}
    foreach run $folders {
        set path [file join $run expiry_matrix.txt]
        if {![file isfile $path]} {
            ::rsdac::refuse "$run holds no expiry_matrix.txt"
        }
        set fh [open $path r]
        set lines [lmap line [split [string trim [read $fh]] \n] {
            expr {[string index $line 0] eq "#" ? [continue] : $line}
        }]
        close $fh
        set head [lindex $lines 0]
        if {[lindex $head 0] ne "used"} {
            ::rsdac::refuse "$path begins '$head', not the temperatures where the tables are used"
        }
        set used [lrange $head 1 end]

        # Keep the worst table at each change
        set broken {}
        foreach line [lrange $lines 1 end] {
            set made [lindex $line 0]
            if {[llength $line] != [llength $used] + 1} {
                ::rsdac::refuse "$path holds '$line', which is no row of numbers"
            }
            foreach temperature $used dnl [lrange $line 1 end] {
                if {![string is double -strict $dnl] || ![string is double -strict $temperature]
                        || ![string is double -strict $made]} {
                    ::rsdac::refuse "$path holds '$line', which is no row of numbers"
                }
                set change [format %.1f [expr {abs($temperature - $made)}]]
                if {![dict exists $worst $change] || $dnl > [lindex [dict get $worst $change] 0]} {
                    dict set worst $change [list $dnl [file tail $run] $made $temperature]
                }
                if {$dnl > $limit} {
                    dict set broken $change 1
                }
            }
        }
        foreach change [dict keys $broken] {
            dict incr failing $change
        }
    }

    # List the changes in rising order
    set rows {}
    foreach change [lsort -real [dict keys $worst]] {
        lassign [dict get $worst $change] dnl run made used
        lappend rows [dict create change $change dnl $dnl run $run made $made used $used \
            failing [expr {[dict exists $failing $change] ? [dict get $failing $change] : 0}]]
    }
    return [list [llength $folders] $rows]
}
