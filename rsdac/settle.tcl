# Settling bench steps

namespace eval ::rsdac::settle {
    # Set the run's timing in seconds
    # The table starts at code 0, which is the operating point's own state,
    # so the first step comes after a short lead. Every later code is held
    # for one hold, and the clock steps the table at the end of each. The
    # deck's stop time covers the lead and five holds.
    variable lead 1e-6
    variable hold 6e-6
    variable load_start 10e-9
    variable load_end 100e-9

    # Step the calibrated table
    # Codes 127 and 128 take assemblies far apart, one of them with the
    # 117-unit component, so the step between them moves the most cascode
    # gates for one LSB. The step from 0 to 127 only sets up that pair and
    # is not judged.
    variable sequence {0 255 0 127 128 127}
    variable steps {0 255 255 0 127 128 128 127}

    # Name the bands in LSB
    variable bands {half 0.5 tenth 0.1}

    # Hold each final level
    # Over the last quarter of its hold a code must stay within this many
    # LSB of the level at the hold's end, which counts as its final level.
    # A code that drifts more has not settled, and the run is refused.
    variable window 0.25
    variable drift 0.02

    # Calibrate as the block does
    variable criterion dnl

    # Name the run's files; the code table module reads the table and the
    # sequence by the lin bench's names
    variable states_file settle_states.txt
    variable wave_file settle_wave.txt
    variable clock_file settle_clock.txt
}

# Give the times at which each code of the sequence starts and ends
proc ::rsdac::settle::bounds {} {
    variable lead
    variable hold
    variable sequence
    set times [list 0.0]
    for {set k 0} {$k < [llength $sequence]} {incr k} {
        lappend times [expr {$lead + $k * $hold}]
    }
    return $times
}

# Write the clock of the steps
# d_source reads a time and the states of CLK and LOAD a line. LOAD rises
# once, and the clock rises where each code but the last ends.
proc ::rsdac::settle::clock_text {} {
    variable hold
    variable load_start
    variable load_end
    set lines [list "0 0s 0s" "[format %.6g $load_start] 0s 1s" "[format %.6g $load_end] 0s 0s"]
    foreach edge [lrange [bounds] 1 end-1] {
        lappend lines "[format %.6g $edge] 1s 0s" "[format %.6g [expr {$edge + $hold / 2}]] 0s 0s"
    }
    return [join $lines \n]\n
}

# Start a run's folder
# Any table, sequence or stamp of an earlier run goes, and the clock is
# written before the first analysis, when d_source reads it.
proc ::rsdac::settle::start_files {folder} {
    variable clock_file
    foreach name [list $::rsdac::lin::table_file $::rsdac::lin::sequence_file \
            $::rsdac::lin::stamp_file] {
        file delete -force [file join $folder $name]
    }
    ::rsdac::study::write_file [file join $folder $clock_file] [clock_text]
}

# Calibrate from the states and write the table and the sequence
proc ::rsdac::settle::calibrate_run {states_path folder} {
    variable criterion
    variable sequence
    ::rsdac::lin::calibrate_run $states_path $folder $criterion $sequence
}

# Give the time at which a waveform stays within a band of a level
# wave holds the current sunk, from the edge's time onward. Gives the time
# of the last entry into the band, between the last point outside it and
# the next, or the first time when no point lies outside. A waveform that
# is outside at its last point never settles, and is refused.
proc ::rsdac::settle::entry_time {times values final band} {
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $values] - 1} {
        ::rsdac::refuse [format "the level is still %.4g A from its final level at %g s" \
            [expr {[lindex $values end] - $final}] [lindex $times end]] NOT_SETTLED
    }

    # Interpolate to the edge of the band on the side of the last point out
    set t1 [lindex $times $last]
    set t2 [lindex $times $last+1]
    set v1 [lindex $values $last]
    set v2 [lindex $values $last+1]
    set target [expr {$v1 > $final ? $final + $band : $final - $band}]
    return [expr {$t1 + ($t2 - $t1) * ($target - $v1) / ($v2 - $v1)}]
}

# Give a waveform's points from one time to another
# The values are the current sunk, and the points at both ends are
# interpolated.
proc ::rsdac::settle::slice {wave from to} {
    lassign $wave times values
    set first [lsearch -real -sorted -bisect $times $from]
    set last [lsearch -real -sorted -bisect $times $to]
    set slice_times [list $from]
    set slice_values [list [expr {-[::rsdac::lin::at $wave $from]}]]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        set time [lindex $times $k]
        if {$time > $from && $time < $to} {
            lappend slice_times $time
            lappend slice_values [expr {-[lindex $values $k]}]
        }
    }
    lappend slice_times $to
    lappend slice_values [expr {-[::rsdac::lin::at $wave $to]}]
    return [list $slice_times $slice_values]
}

# Give the final level of each code
# The level at the end of a code's time is its final level, and the last
# quarter of that time must stay within the drift of it. path names the
# waveform in a refusal.
proc ::rsdac::settle::finals {wave path} {
    variable sequence
    variable window
    variable drift
    set levels {}
    foreach code $sequence start [lrange [bounds] 0 end-1] end [lrange [bounds] 1 end] {
        lassign [slice $wave [expr {$end - $window * ($end - $start)}] $end] times values
        lappend levels [list $code [lindex $values end] [expr {$end - $start}] $values]
    }

    # Measure the LSB from the full-scale step
    # Codes 255 and 0 are the second and third of the sequence.
    set high [lindex $levels 1 1]
    set low [lindex $levels 2 1]
    set lsb [expr {($high - $low) / 255.0}]
    if {$lsb <= 0} {
        ::rsdac::refuse [format "waveform %s: code 255 sinks %.4g A and code 0 %.4g A, so it\
            has no LSB" $path $high $low]
    }

    # Refuse a code whose level still moves
    foreach level $levels {
        lassign $level code final span values
        set moved 0.0
        foreach value $values {
            set moved [expr {max($moved, abs($value - $final) / $lsb)}]
        }
        if {$moved > $drift} {
            ::rsdac::refuse [format "waveform %s: code %d does not settle within its hold; it\
                moves %.4f LSB in the hold's last %.3g us, more than %g LSB" $path $code $moved \
                [expr {$window * $span * 1e6}] $drift] NOT_SETTLED
        }
    }
    return [list $lsb [lmap level $levels {lindex $level 1}]]
}

# Work out the settling times of a waveform
# Gives a dict of each step's time in us from its clock edge into each band,
# and the LSB in A.
proc ::rsdac::settle::figures {wave path} {
    variable sequence
    variable steps
    variable bands
    lassign [finals $wave $path] lsb levels
    set bounds [bounds]
    set result [dict create lsb $lsb]
    foreach {from to} $steps {
        # Find the step in the sequence
        set index -1
        for {set k 1} {$k < [llength $sequence]} {incr k} {
            if {[lindex $sequence $k-1] == $from && [lindex $sequence $k] == $to} {
                set index $k
                break
            }
        }
        if {$index < 0} {
            error "the sequence holds no step from $from to $to"
        }

        # Time each band from the edge
        set edge [lindex $bounds $index]
        set final [lindex $levels $index]
        lassign [slice $wave $edge [lindex $bounds $index+1]] times values
        foreach {name band} $bands {
            if {[catch {entry_time $times $values $final [expr {$band * $lsb}]} time options]} {
                if {[lindex [dict get $options -errorcode] 2] eq "NOT_SETTLED"} {
                    ::rsdac::refuse "waveform $path: the step from $from to $to does not settle\
                        within $band LSB in its hold: $time" NOT_SETTLED
                }
                return -options $options $time
            }
            dict set result settle_${from}_${to}_${name}_us [expr {($time - $edge) * 1e6}]
        }
    }
    return $result
}

# Judge a finished settling run
# Reads the run's states, table, stamp, sequence and waveform in its folder,
# refuses any that is missing, stale or garbled, and gives the figures.
proc ::rsdac::settle::judge_run {folder wave_path} {
    variable states_file
    variable sequence
    lassign [::rsdac::lin::components [::rsdac::lin::read_states \
        [file join $folder $states_file]]] off currents
    lassign [::rsdac::lin::read_table [file join $folder $::rsdac::lin::table_file]] numbers rom
    ::rsdac::lin::check_stamp [file join $folder $::rsdac::lin::stamp_file] $rom $currents
    set sequence_path [file join $folder $::rsdac::lin::sequence_file]
    set codes [::rsdac::lin::read_sequence $sequence_path]
    if {$codes ne $sequence} {
        ::rsdac::refuse "sequence $sequence_path names codes [join $codes {, }], where the\
            bench steps [join $sequence {, }]"
    }
    set wave [::rsdac::lin::read_wave $wave_path]
    return [figures $wave $wave_path]
}

# Give the time constant of a step's tail
# The error from the final level, in LSB, at two times after the step's
# edge gives the time constant of a single exponential through both. The
# two errors must have one sign, or no exponential passes through them.
proc ::rsdac::settle::tail {wave path from to first second} {
    variable sequence
    lassign [finals $wave $path] lsb levels
    set bounds [bounds]
    set index -1
    for {set k 1} {$k < [llength $sequence]} {incr k} {
        if {[lindex $sequence $k-1] == $from && [lindex $sequence $k] == $to} {
            set index $k
        }
    }
    if {$index < 0} {
        ::rsdac::refuse "the bench steps no code $from to $to"
    }
    set edge [lindex $bounds $index]
    if {$first <= 0 || $second <= $first || $edge + $second >= [lindex $bounds $index+1]} {
        ::rsdac::refuse "the times must rise inside the hold after the edge, not $first s and $second s"
    }
    set final [lindex $levels $index]
    set errors [lmap time [list $first $second] {
        expr {(-[::rsdac::lin::at $wave [expr {$edge + $time}]] - $final) / $lsb}
    }]
    lassign $errors early late
    if {$early * $late <= 0 || abs($late) >= abs($early)} {
        ::rsdac::refuse [format "the errors %.4g LSB and %.4g LSB do not decay with one sign" \
            $early $late]
    }
    return [list $early $late [expr {($second - $first) / log($early / $late)}]]
}
