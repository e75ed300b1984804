# Settling bench post script tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set off 1e-10

# Calibrate a folder from the committed sample and give its levels
# The states are written as the deck's dc sweep writes them, and a code's
# level is the sum of its components over state 0.
proc settle_folder {name} {
    set folder [fresh $name]
    file mkdir $folder
    set currents [dict get [::rsdac::files::components \
        [file join $::cases calibration_un8_seed1.txt]] values]
    set lines [list "0 [format %.12g $::off]"]
    set state 1
    foreach current $currents {
        lappend lines "$state [format %.12g [expr {$::off + $current}]]"
        incr state
    }
    set states [file join $folder settle_states.txt]
    set fh [open $states w]
    puts $fh [join $lines \n]
    close $fh
    ::rsdac::settle::calibrate_run $states $folder
    lassign [::rsdac::lin::read_table [file join $folder lin_table.hex]] numbers
    set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 255]]
    set finals [lmap code $::rsdac::settle::sequence {expr {$::off + [lindex $levels $code]}}]
    set lsb [expr {([lindex $finals 1] - [lindex $finals 2]) / 255.0}]
    return [list $folder $finals $lsb]
}

# Write the waveform of a run
# shapes maps a code's place in the sequence to its error after the edge, a
# list of times in s from the edge and errors in LSB, joined by straight
# lines. A place without a shape falls to its level in 0.1 us. The file holds
# i(vout), the negative of the current sunk.
proc write_wave {folder finals lsb {shapes {}}} {
    set bounds [::rsdac::settle::bounds]
    set lines [list "0 [format %.12g [expr {-[lindex $finals 0]}]]"]
    set index 0
    foreach final $finals start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] {
        if {$index == 0} {
            set shape {}
        } elseif {[dict exists $shapes $index]} {
            set shape [dict get $shapes $index]
        } else {
            set before [expr {([lindex $finals $index-1] - $final) / $lsb}]
            set shape [list 0 $before 1e-7 0]
        }
        foreach {time error} $shape {
            if {$time > 0} {
                set value [expr {$final + $error * $lsb}]
                lappend lines "[format %.12g [expr {$start + $time}]] [format %.12g [expr {-$value}]]"
            }
        }
        lappend lines "[format %.12g $end] [format %.12g [expr {-$final}]]"
        incr index
    }
    lappend lines "[format %.12g [expr {[lindex $bounds end] + 5e-7}]] [format %.12g [expr {-[lindex $finals end]}]]"
    set fh [open [file join $folder settle_wave.txt] w]
    puts $fh [join $lines \n]
    close $fh
}

# Judge a run of the given shapes and give the figures, or the refusal
proc settle_run {name {shapes {}}} {
    lassign [settle_folder $name] folder finals lsb
    write_wave $folder $finals $lsb $shapes
    if {[catch {::rsdac::settle::judge_run $folder [file join $folder settle_wave.txt]} result]} {
        return [list 1 $result]
    }
    return [list 0 $result]
}

# Give a figure in ns, rounded
proc ns {result name} {
    format %.1f [expr {[dict get $result $name] * 1e3}]
}

# Give the step from code 127 to 128 in LSB, which a shape starts from
proc middle_step {} {
    lassign [settle_folder middle_step] folder finals lsb
    expr {([lindex $finals 3] - [lindex $finals 4]) / $lsb}
}

test settle-1 {straight falls give the times of their band edges} -body {
    lassign [settle_run straight] failed result
    # Each step falls linearly to its level in 100 ns, so it enters a band
    # of b LSB at 100 ns x (1 - b / step).
    lassign [settle_folder straight_levels] folder finals lsb
    set expected {}
    foreach {from to} {1 0 2 1 4 3 5 4} {
        set step [expr {abs([lindex $finals $from] - [lindex $finals $to]) / $lsb}]
        foreach band {0.5 0.1} {
            lappend expected [format %.1f [expr {100.0 * (1 - $band / $step)}]]
        }
    }
    set measured {}
    foreach {from to} $::rsdac::settle::steps {
        foreach name {half tenth} {
            lappend measured [ns $result settle_${from}_${to}_${name}_us]
        }
    }
    list $failed [expr {$measured eq $expected}] [format %.4f [expr {[dict get $result lsb] / $lsb}]]
} -result {0 1 1.0000}

# Compare an exponential settling with its hand calculation
# A step that starts 20 LSB off and decays with 400 ns enters a band of b
# LSB at 400 ns x ln(20 / b): 1475.5 ns for 0.5 LSB and 2119.3 ns for 0.1.
# Straight lines between points 10 ns apart put it at most 0.1 ns later.
test settle-2 {an exponential tail enters each band at tau ln(step / band)} -body {
    set shape {}
    for {set k 1} {$k < 600} {incr k} {
        set time [expr {$k * 1e-8}]
        lappend shape $time [expr {20.0 * exp(-$time / 4e-7)}]
    }
    lassign [settle_run exponential [dict create 4 $shape]] failed result
    set errors {}
    foreach name {half tenth} band {0.5 0.1} {
        set measured [expr {[dict get $result settle_127_128_${name}_us] * 1e3}]
        set hand [expr {400.0 * log(20.0 / $band)}]
        lappend errors [expr {$measured - $hand >= 0 && $measured - $hand < 0.1}]
    }
    list $failed {*}$errors
} -result {0 1 1}

# Put a bump after the first entry, 0.0001 LSB inside or past each band
# The level falls from 1 LSB at 1 ns to its final level at 100 ns, so it
# enters a band of b LSB at 1 + 99 (1 - b) ns. It rises to the bump's top at
# 1 us and falls back by 1.1 us, so a bump of h past the band leaves it
# last at 1000 + 100 (h - b) / h ns.
foreach {name height band size} {
    half-inside 0.4999 half 0.5
    half-past 0.5001 half 0.5
    tenth-inside 0.0999 tenth 0.1
    tenth-past 0.1001 tenth 0.1
} {
    test settle-band-$name "a bump of $height LSB after the step" -body {
        set shape [list 1e-9 1.0 1e-7 0 9e-7 0 1e-6 $height 1.1e-6 0]
        lassign [settle_run bump_$name [dict create 4 $shape]] failed result
        if {$height > $size} {
            set expected [expr {1000.0 + 100.0 * ($height - $size) / $height}]
        } else {
            set expected [expr {1.0 + 99.0 * (1.0 - $size)}]
        }
        set measured [expr {[dict get $result settle_127_128_${band}_us] * 1e3}]
        list $failed [expr {abs($measured - $expected) < 0.001}]
    } -result {0 1}
}

# Leave and enter the band twice, the larger excursion first or last
foreach {name first second} {larger-first 0.4 0.2 larger-last 0.2 0.4} {
    foreach {place label sign} {4 rising -1 5 falling 1} {
        test settle-twice-$label-$name "two exits from the tenth band on a $label step, $name" -body {
            set shape [list 0 [expr {$sign * 1.0}] 1e-7 0 4e-7 0 \
                5e-7 [expr {$sign * $first}] 6e-7 0 1.4e-6 0 \
                1.5e-6 [expr {$sign * $second}] 1.6e-6 0]
            lassign [settle_run twice_${label}_$name [dict create $place $shape]] failed result
            set from [lindex $::rsdac::settle::sequence $place-1]
            set to [lindex $::rsdac::settle::sequence $place]
            # The last exit falls back into the band a quarter of the way
            # down from 0.4 LSB and half way down from 0.2 LSB.
            set expected [expr {$second == 0.4 ? 1575.0 : 1550.0}]
            list $failed [expr {[ns $result settle_${from}_${to}_tenth_us] == $expected}]
        } -result {0 1}
    }
}

# Fit the tail of the same exponential, 20 LSB x exp(-t / 400 ns)
test settle-tail-1 {the tail between 1 us and 2 us gives the time constant} -body {
    set shape {}
    for {set k 1} {$k < 600} {incr k} {
        set time [expr {$k * 1e-8}]
        lappend shape $time [expr {20.0 * exp(-$time / 4e-7)}]
    }
    lassign [settle_folder tail] folder finals lsb
    write_wave $folder $finals $lsb [dict create 4 $shape]
    set path [file join $folder settle_wave.txt]
    lassign [::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 127 128 1e-6 2e-6] \
        early late tau
    list [format %.4f $early] [format %.5f $late] [format %.1f [expr {$tau * 1e9}]]
} -result {1.6417 0.13476 400.0}

test settle-tail-2 {a tail that changes sign between its times is refused} -body {
    set shape [list 1e-7 0 1e-6 0.5 1.5e-6 0 2e-6 -0.1 2.5e-6 0]
    lassign [settle_folder tail_sign] folder finals lsb
    write_wave $folder $finals $lsb [dict create 4 $shape]
    set path [file join $folder settle_wave.txt]
    list [catch {::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 127 128 1e-6 2e-6} \
        message] [string match "*do not decay with one sign*" $message]
} -result {1 1}

test settle-tail-3 {a step that the bench does not make is refused} -body {
    lassign [settle_folder tail_step] folder finals lsb
    write_wave $folder $finals $lsb
    set path [file join $folder settle_wave.txt]
    list [catch {::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 255 127 1e-6 2e-6} \
        message] [string match "*steps no code 255 to 127*" $message]
} -result {1 1}

# The step from 127 to 128 holds for 6 us, so a time of 7 us after its edge
# lies in the hold of the step back to 127.
test settle-tail-4 {a second time past the next step's edge is refused} -body {
    lassign [settle_folder tail_past] folder finals lsb
    write_wave $folder $finals $lsb
    set path [file join $folder settle_wave.txt]
    list [catch {::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 127 128 1e-6 7e-6} \
        message] [string match "*the times must rise inside the hold after the edge*" $message]
} -result {1 1}

test settle-never-1 {a level that drifts 0.0201 LSB in its last quarter is refused} -body {
    set hold $::rsdac::settle::hold
    set shape [list 0 1.0 1e-7 0.0201 [expr {0.75 * $hold}] 0.0201]
    lassign [settle_run drift_past [dict create 5 $shape]] failed message
    list $failed [string match "*code 127 does not settle within its hold*moves 0.0201 LSB*" $message]
} -result {1 1}

test settle-never-2 {a level that drifts 0.0199 LSB in its last quarter is taken} -body {
    set hold $::rsdac::settle::hold
    set shape [list 0 1.0 1e-7 0.0199 [expr {0.75 * $hold}] 0.0199]
    lassign [settle_run drift_under [dict create 5 $shape]] failed result
    list $failed [expr {[dict get $result settle_128_127_tenth_us] < 0.1}]
} -result {0 1}

test settle-never-3 {a step that falls over its whole hold is refused} -body {
    lassign [settle_run never [dict create 1 {}]] failed message
    list $failed [string match "*code 255 does not settle within its hold*" $message]
} -result {1 1}

test settle-entry-1 {a waveform still outside the band at its end is refused} -body {
    list [catch {::rsdac::settle::entry_time {0 1e-6 2e-6} {1.0 0.5 0.3} 0.0 0.1} message options] \
        [lindex [dict get $options -errorcode] 2]
} -result {1 NOT_SETTLED}

test settle-entry-2 {a waveform that never leaves the band enters it at its start} -body {
    ::rsdac::settle::entry_time {1e-6 2e-6} {0.05 0.02} 0.0 0.1
} -result 1e-6

# Break one file of a finished run and give the refusal
proc broken_run {name change} {
    lassign [settle_folder $name] folder finals lsb
    write_wave $folder $finals $lsb
    apply [list {folder} $change] $folder
    list [catch {::rsdac::settle::judge_run $folder [file join $folder settle_wave.txt]} message] \
        $message
}

test settle-refuse-1 {a missing waveform is refused} -body {
    lassign [broken_run no_wave {file delete [file join $folder settle_wave.txt]}] failed message
    list $failed [string match "*settle_wave.txt is missing or unreadable*" $message]
} -result {1 1}

test settle-refuse-2 {a garbled waveform line is refused} -body {
    lassign [broken_run garbled_wave {
        set path [file join $folder settle_wave.txt]
        set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
        lset lines 5 "[lindex [lindex $lines 5] 0] garbled"
        set fh [open $path w]; puts $fh [join $lines \n]; close $fh
    }] failed message
    list $failed [string match "*settle_wave.txt line 6: 'garbled' is not a finite number*" $message]
} -result {1 1}

test settle-refuse-3 {a waveform cut before the last hold ends is refused} -body {
    lassign [broken_run cut_wave {
        set path [file join $folder settle_wave.txt]
        set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
        set fh [open $path w]; puts $fh [join [lrange $lines 0 end-3] \n]; close $fh
    }] failed message
    list $failed [string match "*has no value at*" $message]
} -result {1 1}

test settle-refuse-4 {a waveform in which code 255 sinks less than code 0 is refused} -body {
    lassign [settle_folder swapped] folder finals lsb
    lset finals 1 [expr {[lindex $finals 2] - 1e-9}]
    write_wave $folder $finals 1e-7
    list [catch {::rsdac::settle::judge_run $folder [file join $folder settle_wave.txt]} message] \
        [string match "*so it has no LSB*" $message]
} -result {1 1}

test settle-refuse-5 {a table changed after its stamp is refused as stale} -body {
    lassign [broken_run stale {
        set path [file join $folder lin_table.hex]
        set fh [open $path r]; set text [read $fh]; close $fh
        regsub {^0000} $text 0001 text
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }] failed message
    list $failed [string match "*differs from its stamp's*" $message]
} -result {1 1}

test settle-refuse-6 {a sequence of other codes is refused} -body {
    lassign [broken_run other_sequence {
        set fh [open [file join $folder lin_sequence.hex] w]
        puts $fh [join {0000 00ff 0000 007e 007f 007e} \n]
        close $fh
    }] failed message
    list $failed [string match "*names codes 0, 255, 0, 126, 127, 126, where the bench steps 0, 255, 0, 127, 128, 127*" $message]
} -result {1 1}

test settle-refuse-7 {a missing state file is refused} -body {
    lassign [broken_run no_states {file delete [file join $folder settle_states.txt]}] failed message
    list $failed [string match "*settle_states.txt is missing or unreadable*" $message]
} -result {1 1}

test settle-start-1 {the clock steps the table after the lead and at the end of every hold} -body {
    set folder [fresh start]
    file mkdir $folder
    foreach name {lin_table.hex lin_sequence.hex lin_table.stamp} {
        set fh [open [file join $folder $name] w]
        puts $fh stale
        close $fh
    }
    ::rsdac::settle::start_files $folder
    set fh [open [file join $folder settle_clock.txt] r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set rises [lmap line $lines {expr {[lindex $line 1] eq "1s" ? [lindex $line 0] : [continue]}}]
    set loads [lmap line $lines {expr {[lindex $line 2] eq "1s" ? [lindex $line 0] : [continue]}}]
    set lead $::rsdac::settle::lead
    set hold $::rsdac::settle::hold
    list [llength $rises] [expr {abs([lindex $rises 0] - $lead) < 1e-12}] \
        [expr {abs([lindex $rises end] - ($lead + 4 * $hold)) < 1e-12}] [llength $loads] \
        [expr {[lindex $loads 0] < 0.1 * $lead}] \
        [llength [glob -nocomplain -directory $folder lin_table.hex lin_sequence.hex lin_table.stamp]]
} -result {5 1 1 1 1 0}

test settle-calibrate-1 {the table takes the block's assemblies and the sequence the bench's codes} -body {
    lassign [settle_folder calibrated] folder finals lsb
    set sequence [::rsdac::lin::read_sequence [file join $folder lin_sequence.hex]]
    set fh [open [file join $folder lin_table.stamp] r]
    set stamp [read $fh]
    close $fh
    list $sequence [regexp -line {^criterion dnl} $stamp]
} -result {{0 255 0 127 128 127} 1}

# Read a number with an SI suffix from the deck
proc deck_value {text} {
    regexp {^([0-9.]+)([a-z]?)$} $text -> number suffix
    expr {$number * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9} $suffix]}
}

test settle-deck-1 {the deck's files, method, edges and stop time fit the sequence} -body {
    set fh [open [file join $root benches settle.sp] r]
    set deck [read $fh]
    close $fh
    regexp -line {^tran \S+ (\S+) 0 (\S+)$} $deck -> stop_time step
    regexp -line {input_file = "(\S+)"} $deck -> clock
    regexp -line {^wrdata (\S+) level$} $deck -> states
    regexp -line {^shell .* settle-calibrate -states (\S+)$} $deck -> calibrated
    regexp -line {^wrdata (\S+) i\(vout\)$} $deck -> wave
    regexp -line {t_rise = (\S+) t_fall = (\S+)\)$} $deck -> rise fall
    set end [lindex [::rsdac::settle::bounds] end]
    list [expr {[deck_value $stop_time] > $end}] [expr {[deck_value $step] <= 20e-9}] \
        [expr {$clock eq $::rsdac::settle::clock_file}] \
        [expr {$states eq $::rsdac::settle::states_file && $calibrated eq $states}] \
        [expr {$wave eq $::rsdac::settle::wave_file}] \
        [expr {[deck_value $rise] <= 5e-9 && [deck_value $fall] <= 5e-9}] \
        [regexp -line {^option method=gear$} $deck] [regexp -line {^dc Vstate 0 15 1$} $deck]
} -result {1 1 1 1 1 1 1 1}

test settle-command-1 {settle-figures prints every step's times and refuses a broken run} -body {
    lassign [settle_folder command] folder finals lsb
    write_wave $folder $finals $lsb
    lassign [run settle-figures -folder $folder] code output
    set printed [dict keys [figures $output]]
    file delete [file join $folder settle_wave.txt]
    lassign [run settle-figures -folder $folder] broken message
    list $code $printed $broken [string match "*settle_wave.txt is missing*" $message]
} -result {0 {settle_0_255_half_us settle_0_255_tenth_us settle_255_0_half_us settle_255_0_tenth_us settle_127_128_half_us settle_127_128_tenth_us settle_128_127_half_us settle_128_127_tenth_us settle_lsb_na} 1 1}

# Refuse what the cross-check cannot use
set check [file join $root benches settle_check.tcl]
proc check_run {args} {
    set failed [catch {exec tclsh $::check {*}$args 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

test settle-check-1 {the cross-check wants a run folder} -body {
    lassign [check_run] code output
    list $code [string match "usage:*" $output]
} -result {1 1}

test settle-check-2 {the cross-check refuses a folder without a run} -body {
    set run [fresh check_norun]
    file mkdir $run
    lassign [check_run $run] code output
    list $code [string match "*holds no run.sp*" $output]
} -result {1 1}

test settle-check-3 {the cross-check refuses a deck of another bench} -body {
    set run [fresh check_otherbench]
    file mkdir $run
    set fh [open [file join $run run.sp] w]
    puts $fh "* other\nVdd vdd 0 1"
    close $fh
    lassign [check_run $run] code output
    list $code [string match "*holds no settling bench*" $output]
} -result {1 1}

test settle-check-4 {the cross-check refuses a run without its waveform} -body {
    lassign [settle_folder check_nowave] folder finals lsb
    set fh [open [file join $folder run.sp] w]
    puts $fh "* settle\n.include cells.spice\nVdd vdd 0 1\n.control\nshell settle-calibrate\n.endc"
    close $fh
    lassign [check_run $folder] code output
    list $code [string match "*settle_wave.txt is missing*" $output]
} -result {1 1}

# Write a stand-in for ngspice that prints the given lines
# The cross-check finds ngspice on PATH, so a stand-in ahead of it answers
# with fixed figures and needs no kit.
proc stand_in {name lines} {
    set bin [fresh $name]
    file mkdir $bin
    set path [file join $bin ngspice]
    set fh [open $path w]
    puts $fh "#!/bin/sh\ncat <<'END'\n[join $lines \n]\nEND"
    close $fh
    file attributes $path -permissions 0755
    return $bin
}

# Run the cross-check with the stand-in first on PATH
proc check_stood_in {bin args} {
    set path "$bin:$::env(PATH)"
    set failed [catch {exec env PATH=$path tclsh $::check {*}$args 2>@1} output options]
    list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

# Write a finished run whose tail decays with 400 ns
# Gives the folder, a settings folder and the tail that the check fits.
proc settle_check_folder {name} {
    set shape {}
    for {set k 1} {$k < 600} {incr k} {
        set time [expr {$k * 1e-8}]
        lappend shape $time [expr {20.0 * exp(-$time / 4e-7)}]
    }
    lassign [settle_folder $name] folder finals lsb
    write_wave $folder $finals $lsb [dict create 4 $shape]
    set fh [open [file join $folder run.sp] w]
    puts $fh "* settle\n.param MC_MM_SWITCH=1\n.include cells.spice\nVdd vdd 0 {vdd}"
    puts $fh ".control\nshell settle-calibrate\n.endc"
    close $fh
    set fh [open [file join $folder cells.spice] w]
    puts $fh "Cw1 IOUT vbc 1.714e-13\nCw2 IREF vbc 1e-13\nCw3 IOUT IREF 5e-14"
    close $fh
    set settings [fresh ${name}_settings]
    file mkdir $settings
    close [open [file join $settings .spiceinit] w]
    set path [file join $folder settle_wave.txt]
    lassign [::rsdac::settle::tail [::rsdac::lin::read_wave $path] $path 127 128 1e-6 2e-6] \
        early late tail
    return [list $folder $settings $tail]
}

# Give operating point figures whose C / g is hand seconds
# Every cascode gate takes the same capacitance, so the units that code 128
# turns on do not matter. The wiring is the 271.4 fF of settle_check_folder.
proc op_lines {hand} {
    set conductance [expr {5.759e-6 + 0.049e-6 + 0.005e-6}]
    set fixed [expr {10 * 2.83e-15 + 1.8e-15 + 2.714e-13}]
    set unit [expr {($hand * $conductance - $fixed) / 255}]
    list "diode_gm = 5.759e-06" "diode_gds = 4.9e-08" "diode_cgg = 1.8e-15" \
        "feed_gds = 5e-09" "on_cgg = [format %.12g $unit]" "on_qg = 4.229e-15" \
        "off_cgg = [format %.12g $unit]" "off_qg = 5.608e-15" "reference_cgg = 2.83e-15" \
        "vbc = 0.6312"
}

# Put the tail just inside and just past 25 % of C / g, either side, and a
# factor of 2 either side
foreach {name ratio} {
    above-inside 1.249 above-past 1.251 below-inside 0.751 below-past 0.749
    above-double 2.0 below-half 0.5
} {
    test settle-check-bound-$name "a tail $ratio times the hand C / g" -body {
        lassign [settle_check_folder bound_$name] folder settings tail
        set hand [expr {$tail / $ratio}]
        set bin [stand_in bound_${name}_bin [op_lines $hand]]
        lassign [check_stood_in $bin $folder $settings] code output
        set percent [format %.2f [expr {abs($ratio - 1) * 100}]]
        set side [expr {$ratio > 1 ? "above" : "below"}]
        if {abs($ratio - 1) <= 0.25} {
            set pattern "*the tail lies $percent % $side the hand C / g, within 25 %*"
        } else {
            set pattern [format "*the tail's %.3f us lies %s %% %s the hand C / g of %.3f us,\
                past the bound of 25 %%*" [expr {$tail * 1e6}] $percent $side [expr {$hand * 1e6}]]
        }
        list $code [string match $pattern $output]
    } -result [list [expr {abs($ratio - 1) <= 0.25 ? 0 : 1}] 1]
}

test settle-check-5 {the cross-check refuses an operating point short of a figure} -body {
    lassign [settle_check_folder check_short] folder settings tail
    set bin [stand_in check_short_bin [lrange [op_lines $tail] 0 end-1]]
    lassign [check_stood_in $bin $folder $settings] code output
    list $code [string match "*the operating point printed no vbc*" $output]
} -result {1 1}

test settle-check-6 {the cross-check refuses a garbled figure} -body {
    lassign [settle_check_folder check_garbled] folder settings tail
    set bin [stand_in check_garbled_bin [lreplace [op_lines $tail] 0 0 "diode_gm = nan"]]
    lassign [check_stood_in $bin $folder $settings] code output
    list $code [string match "*printed diode_gm = 'nan', not a finite number*" $output]
} -result {1 1}

test settle-check-7 {the cross-check refuses a VBC without conductance} -body {
    lassign [settle_check_folder check_open] folder settings tail
    set lines [lreplace [op_lines $tail] 0 1 "diode_gm = 0" "diode_gds = 0"]
    set bin [stand_in check_open_bin [lreplace $lines 3 3 "feed_gds = 0"]]
    lassign [check_stood_in $bin $folder $settings] code output
    list $code [string match "*give no time constant*" $output]
} -result {1 1}

cleanupTests
