# Lin bench steps

namespace eval ::rsdac::lin {
    # Set the run's timing in seconds
    # Phase 2 holds each swept code for one hold and samples it at the end,
    # where the clock steps the table to the next code. The settling bench's
    # slowest step reaches 0.1 LSB 1.65 us after its edge, at ss and -40 C,
    # where VBC recovers with a time constant of 0.74 us. The hold adds three
    # time constants and rounds up, which leaves that step about 0.004 LSB
    # from its final level.
    variable hold 4e-6
    variable load_start 10e-9
    variable load_end 100e-9

    # Refuse a kept sample that rings
    # Successive points that alternate by more than this many LSB before a
    # sample are a solver artefact, not the settled level.
    variable ringing 0.005

    # Set the sweep rule
    variable pairs 6
    variable delta 0.95
    variable bits 8
    variable grouping un

    # Count the states of phase 1
    # State 0 has every component off, and state k + 1 turns on component k
    # alone.
    variable states 16

    # Name the run's files, which the code table module reads by these names
    variable table_file lin_table.hex
    variable sequence_file lin_sequence.hex
    variable stamp_file lin_table.stamp
    variable components_file lin_components.txt
    variable states_file lin_states.txt
    variable clock_file lin_clock.txt
}

# Read a waveform written by ngspice's wrdata
# Each line holds a time and a value, and time must not fall. Anything else
# is refused, so that a cut or garbled file never gives figures.
proc ::rsdac::lin::read_wave {path} {
    set times {}
    set values {}
    set number 0
    foreach row [::rsdac::files::numeric_rows $path waveform 2 "a time and a value"] {
        incr number
        lassign $row time value
        if {[llength $times] && $time < [lindex $times end]} {
            ::rsdac::refuse "waveform $path line $number: time $time falls"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        ::rsdac::refuse "waveform $path holds fewer than two points"
    }
    return [list $times $values]
}

# Give a waveform's value at a time, between its points
proc ::rsdac::lin::at {wave time} {
    lassign $wave times values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        ::rsdac::refuse [format "the waveform runs from %g s to %g s and has no value at %g s" \
            [lindex $times 0] [lindex $times end] $time]
    }
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    if {$t2 == $t1} {
        return [lindex $values $index+1]
    }
    set v1 [lindex $values $index]
    set v2 [lindex $values $index+1]
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Refuse a sample taken on ringing
# The last four points at or before the sample must not alternate by more
# than the ringing limit at every step. lsb is in amperes, and path names
# the waveform in a refusal.
proc ::rsdac::lin::check_settled {wave time lsb path} {
    variable ringing
    lassign $wave times values
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index < 3} {
        return
    }
    set steps {}
    for {set k [expr {$index - 2}]} {$k <= $index} {incr k} {
        lappend steps [expr {([lindex $values $k] - [lindex $values $k-1]) / $lsb}]
    }
    lassign $steps first second third
    if {$first * $second < 0 && $second * $third < 0
            && min(abs($first), abs($second), abs($third)) > $ringing} {
        ::rsdac::refuse [format "waveform %s rings before the sample at %g s: its last points\
            alternate by %.4f, %.4f and %.4f LSB" $path $time $first $second $third]
    }
}

# Give the current sunk at the end of each swept code
# The waveform is i(Vout), which is negative while the block sinks. Code k
# of the sequence is held from k hold to (k + 1) hold and sampled there.
# A code named twice keeps its later sample.
proc ::rsdac::lin::sampled {wave sequence lsb path} {
    variable hold
    set result [dict create]
    set index 0
    foreach code $sequence {
        set time [expr {($index + 1) * $hold}]
        check_settled $wave $time $lsb $path
        dict set result $code [expr {-[at $wave $time]}]
        incr index
    }
    return $result
}

# Read the states that phase 1 wrote
# Each line holds a state and the current sunk, states 0 to 15 in order.
proc ::rsdac::lin::read_states {path} {
    variable states
    return [::rsdac::files::state_values $path $states "a current"]
}

# Give the component currents of phase 1
# A component's current is its state's current less state 0's, so the off
# switches' leakage cancels.
proc ::rsdac::lin::components {levels} {
    set off [lindex $levels 0]
    return [list $off [lmap level [lrange $levels 1 end] {expr {$level - $off}}]]
}

# Write the clock of phase 2
# d_source reads a time and the states of CLK and LOAD a line. LOAD rises
# once, and the clock rises at the end of every hold of the longest sweep.
proc ::rsdac::lin::clock_text {} {
    variable hold
    variable load_start
    variable load_end
    variable pairs
    set lines [list "0 0s 0s" "[format %.6g $load_start] 0s 1s" "[format %.6g $load_end] 0s 0s"]
    for {set k 1} {$k < 2 + 2 * $pairs} {incr k} {
        lappend lines "[format %.6g [expr {$k * $hold}]] 1s 0s" \
            "[format %.6g [expr {($k + 0.5) * $hold}]] 0s 0s"
    }
    return [join $lines \n]\n
}

# Check the clock that stepped the table
# A folder written under another hold would be sampled in the middle of its
# codes, so every rising edge must fall where clock_text puts it, at the end
# of each hold of the longest sweep.
proc ::rsdac::lin::check_clock {path} {
    variable hold
    variable pairs
    if {![file isfile $path]} {
        ::rsdac::refuse "clock $path is missing"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh

    # Read each time and the states of CLK and LOAD
    set rises {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(\S+) ([01])s ([01])s$} $line -> time clock load]
                || ![regexp $::rsdac::files::number $time]} {
            ::rsdac::refuse "clock $path line $number: '$line' is no time with the states of CLK and LOAD"
        }
        if {$clock} {
            lappend rises $time
        }
    }

    # Compare the rising edges with the hold's
    # clock_text writes each time to six digits, which give every edge of
    # the sweep exactly, so 1 ps leaves room for rounding alone.
    set count [expr {1 + 2 * $pairs}]
    if {[llength $rises] != $count} {
        ::rsdac::refuse "clock $path rises [llength $rises] times, where the sweep wants $count"
    }
    set index 0
    foreach rise $rises {
        incr index
        set wanted [expr {$index * $hold}]
        if {abs($rise - $wanted) > 1e-12} {
            ::rsdac::refuse [format "clock %s rises at %g s, where a hold of %g s wants %g s" \
                $path $rise $hold $wanted]
        }
    }
}

# Start a run's folder
# Any table, sequence or stamp of an earlier run goes, and the clock of
# phase 2 is written before the first analysis, when d_source reads it.
proc ::rsdac::lin::start_files {folder} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable clock_file
    foreach name [list $table_file $sequence_file $stamp_file] {
        file delete -force [file join $folder $name]
    }
    ::rsdac::study::write_file [file join $folder $clock_file] [clock_text]
}

# Give the levels that a table predicts from component currents
# A level is the sum of its assembly's components over code 0's current.
proc ::rsdac::lin::predicted {currents numbers} {
    set result {}
    foreach number $numbers {
        set sum 0.0
        set index 0
        foreach current $currents {
            if {($number >> $index) & 1} {
                set sum [expr {$sum + $current}]
            }
            incr index
        }
        lappend result $sum
    }
    return $result
}

# Choose the codes of phase 2
# The pairs of neighbouring codes with the largest predicted |DNL| over the
# central range, and the range's two end codes, which set the measured LSB.
# The codes rise, so the sweep moves by small steps between close pairs.
proc ::rsdac::lin::sweep_codes {levels count} {
    variable delta
    variable bits
    lassign [::rsdac::metrics::central $bits $delta] low high
    set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
    if {$lsb <= 0} {
        ::rsdac::refuse "the predicted levels fall over the central range"
    }
    set steps {}
    for {set code $low} {$code < $high} {incr code} {
        set dnl [expr {([lindex $levels $code+1] - [lindex $levels $code]) / $lsb - 1.0}]
        lappend steps [list $code [expr {abs($dnl)}]]
    }
    set chosen [list $low $high]
    foreach step [lrange [lsort -real -decreasing -index 1 [lsort -integer -index 0 $steps]] 0 [expr {$count - 1}]] {
        lappend chosen [lindex $step 0] [expr {[lindex $step 0] + 1}]
    }
    return [lsort -integer -unique $chosen]
}

# Calibrate from phase 1 and write the phase 2 files
# The old table and sequence go first, so that a failure leaves the module
# no file to read and stops the run, rather than leave a table in place.
# ngspice ignores the exit code of its shell command. A bench that steps
# codes of its own names them in sequence; the sweep rule chooses them when
# it is empty.
proc ::rsdac::lin::calibrate_run {states_path folder criterion {sequence {}}} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable components_file
    variable pairs
    variable bits
    variable grouping
    foreach name [list $table_file $sequence_file $stamp_file] {
        file delete -force [file join $folder $name]
    }
    lassign [components [read_states $states_path]] off currents

    # Write the component file and calibrate
    set lines [list "# component currents of phase 1, state 0 at [format %.10g $off] A" \
        "bits $bits" "grouping $grouping"]
    foreach current $currents {
        lappend lines [format %.10g $current]
    }
    set path [file join $folder $components_file]
    ::rsdac::study::write_file $path [join $lines \n]\n
    set components [::rsdac::files::components $path]
    set weights [dict get $components weights]
    set numbers [::rsdac::calibrate::assemblies $weights $bits $bits $criterion 4]
    set rom [::rsdac::calibrate::rom $components $bits $numbers]
    set stamp [::rsdac::calibrate::stamp $path $components $bits $rom $criterion 4]

    # Choose the sweep and write everything
    set codes $sequence
    if {![llength $codes]} {
        set codes [sweep_codes [predicted $currents $numbers] $pairs]
    }
    ::rsdac::study::write_file [file join $folder $sequence_file] [join [lmap code $codes {format %04x $code}] \n]\n
    ::rsdac::study::write_file [file join $folder $stamp_file] $stamp
    ::rsdac::study::write_file [file join $folder $table_file] $rom
    return [list $codes $currents]
}

# Read a table file of the ROM
proc ::rsdac::lin::read_table {path} {
    if {![file isfile $path]} {
        ::rsdac::refuse "table $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set words [split [string trimright $text \n] \n]
    if {[llength $words] != $::rsdac::calibrate::rom_words} {
        ::rsdac::refuse "table $path holds [llength $words] words, not $::rsdac::calibrate::rom_words"
    }
    set numbers {}
    set number 0
    foreach word $words {
        incr number
        if {![regexp {^[0-7][0-9a-f]{3}$} $word]} {
            ::rsdac::refuse "table $path line $number: '$word' is no 15-bit word in hex"
        }
        lappend numbers [expr {"0x$word"}]
    }
    return [list $numbers [string trimright $text \n]\n]
}

# Check a table against its stamp and the run's own currents
# The stamp must hold the table's digest and currents equal, to the ten
# digits that were written, to those that phase 1 of this run gives.
proc ::rsdac::lin::check_stamp {stamp_path rom currents} {
    set text [::rsdac::calibrate::read_stamp $stamp_path $rom]
    set index 0
    foreach current $currents {
        if {![regexp -line "^current $index (\\S+)\$" $text -> recorded]} {
            ::rsdac::refuse "stamp $stamp_path has no current $index"
        }
        if {abs($recorded - $current) > 1e-9 * abs($current)} {
            ::rsdac::refuse "stamp current $index is $recorded A, but this run measured $current A"
        }
        incr index
    }
    if {[regexp -line "^current $index " $text]} {
        ::rsdac::refuse "stamp $stamp_path holds more currents than the run's $index"
    }
}

# Read the phase 2 sequence
proc ::rsdac::lin::read_sequence {path} {
    if {![file isfile $path]} {
        ::rsdac::refuse "sequence $path is missing"
    }
    set fh [open $path r]
    set words [split [string trim [read $fh]] \n]
    close $fh
    set codes {}
    foreach word $words {
        if {![regexp {^[0-9a-f]{4}$} $word] || "0x$word" >= $::rsdac::calibrate::rom_words} {
            ::rsdac::refuse "sequence $path holds '$word', which is no code"
        }
        lappend codes [expr {"0x$word"}]
    }
    if {[llength $codes] == 0} {
        ::rsdac::refuse "sequence $path names no code"
    }
    return $codes
}

# Work out the figures of a lin run
# measured is a dict from swept code to current; currents are the
# components. Gives a dict of every figure that the bench prints.
proc ::rsdac::lin::figures {currents numbers measured} {
    variable delta
    variable bits
    variable grouping
    lassign [::rsdac::metrics::central $bits $delta] low high
    foreach code [list $low $high] {
        if {![dict exists $measured $code]} {
            ::rsdac::refuse "the sweep did not measure end code $code"
        }
    }

    # Compare the swept codes with their predicted levels
    set levels [predicted $currents $numbers]
    set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
    set offset [expr {[dict get $measured $low] - [lindex $levels $low]}]
    set superposition 0.0
    set superposition_code -1
    dict for {code current} $measured {
        set error [expr {abs($current - $offset - [lindex $levels $code]) / $lsb}]
        if {$error > $superposition} {
            set superposition $error
            set superposition_code $code
        }
    }

    # Measure DNL at each swept pair
    set measured_lsb [expr {([dict get $measured $high] - [dict get $measured $low]) / ($high - $low)}]
    set swept 0.0
    set swept_code -1
    dict for {code current} $measured {
        set next [expr {$code + 1}]
        if {$code < $low || $code >= $high || ![dict exists $measured $next]} {
            continue
        }
        set dnl [expr {abs(([dict get $measured $next] - $current) / $measured_lsb - 1.0)}]
        if {$dnl > $swept} {
            set swept $dnl
            set swept_code $code
        }
    }

    # Predict DNL and H over every code from the components
    set components [dict create bits $bits grouping $grouping \
        nominal [::rsdac::weights::nominal $grouping $bits] \
        weights [::rsdac::study::scale $currents $bits] values $currents]
    set table [dict create resolution $bits assemblies \
        [lmap number $numbers {::rsdac::search::assembly_string $number [llength $currents]}]]
    set eight [::rsdac::metrics::all $components $table $delta]
    set ten_numbers [::rsdac::search::assign [dict get $components weights] $bits [expr {$bits + 2}] exact]
    set ten [::rsdac::metrics::all $components [dict create resolution [expr {$bits + 2}] \
        assemblies [lmap number $ten_numbers {::rsdac::search::assembly_string $number [llength $currents]}]] $delta]
    set nominal [::rsdac::search::assign [dict get $components nominal] $bits $bits exact]
    set uncalibrated [::rsdac::metrics::linearity [::rsdac::metrics::references $components \
        [dict create assemblies [lmap number $nominal {::rsdac::search::assembly_string $number [llength $currents]}]]] \
        $bits $delta]
    set predicted_dnl [dict get $eight dnl_max]
    return [dict create \
        dnl_cal_lsb [expr {max($swept, $predicted_dnl)}] \
        dnl_swept_lsb $swept dnl_swept_code $swept_code \
        dnl_predicted_lsb $predicted_dnl dnl_predicted_code [dict get $eight dnl_max_code] \
        h8_bits [dict get $eight h] h10_bits [dict get $ten h] \
        dnl_uncal_lsb [dict get $uncalibrated dnl_max] \
        superposition_lsb $superposition superposition_code $superposition_code \
        swept_codes [dict size $measured]]
}

# Judge a finished lin run
# Reads the run's states, waveform, table, stamp and sequence in its folder,
# refuses any that is missing, stale or garbled, and gives the figures.
proc ::rsdac::lin::judge_run {folder wave_path} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable states_file
    variable clock_file
    variable pairs
    variable bits
    lassign [components [read_states [file join $folder $states_file]]] off currents
    check_clock [file join $folder $clock_file]
    set wave [read_wave $wave_path]
    lassign [read_table [file join $folder $table_file]] numbers rom
    check_stamp [file join $folder $stamp_file] $rom $currents
    set numbers [lrange $numbers 0 [expr {(1 << $bits) - 1}]]
    set codes [read_sequence [file join $folder $sequence_file]]

    # Hold the sequence to the sweep rule
    # The stamp binds the table to the components, and the rule binds the
    # sequence to both, so a broken rule cannot leave dnl_cal on prediction
    # alone.
    set levels [predicted $currents $numbers]
    set expected [sweep_codes $levels $pairs]
    if {$codes ne $expected} {
        ::rsdac::refuse "sequence [file join $folder $sequence_file] names codes\
            [join $codes {, }], where the sweep rule gives [join $expected {, }]"
    }

    # Sample phase 2
    lassign [::rsdac::metrics::central $bits $::rsdac::lin::delta] low high
    set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
    set measured [sampled $wave $codes $lsb $wave_path]
    return [figures $currents $numbers $measured]
}

# Run a deck in a run's folder under the run's own start-up file
# signoff's runs read a .spiceinit from its spice folder as their home, and
# the mismatch that ngspice draws depends on the settings there, so a deck
# that must draw the run's sample runs under the same home. Gives the
# output of ngspice.
proc ::rsdac::lin::run_deck {folder name text {home {}}} {
    if {$home eq ""} {
        set home [file join [file dirname [file dirname [file dirname $folder]]] spice]
    }
    if {![file exists [file join $home .spiceinit]]} {
        ::rsdac::refuse "no .spiceinit in $home, so the run's settings are unknown"
    }
    ::rsdac::study::write_file [file join $folder $name.sp] $text
    if {[catch {exec env HOME=$home sh -c "cd [list $folder] && ngspice -b $name.sp 2>&1"} output]} {
        ::rsdac::refuse "ngspice failed on $name.sp: [lindex [split $output \n] end]"
    }
    return $output
}

# Give a run's deck up to the bench
# The header holds the models, the sample and the temperature.
proc ::rsdac::lin::run_header {folder} {
    set path [file join $folder run.sp]
    if {![file isfile $path]} {
        ::rsdac::refuse "$folder holds no run.sp"
    }
    set fh [open $path r]
    set deck [read $fh]
    close $fh
    set cut [string first "\nVdd vdd 0" $deck]
    if {$cut < 0} {
        ::rsdac::refuse "$path holds no bench that drives the block from Vdd"
    }
    return [string range $deck 0 $cut]
}

# Solve the block at one operating point for each SEL pattern
# header is a run's deck up to the bench, with the models, the sample and
# the temperature. patterns alternates names and 15-bit SEL numbers; a
# number may carry the output voltage after it, 0.6 V when it does not.
# Gives a dict of each name's output current.
proc ::rsdac::lin::operating_points {folder name header patterns {home {}}} {
    # Write an operating point for each pattern, SEL held by sources
    set text $header
    append text "Vdd vdd 0 {vdd}\nVvss vss 0 0\nVout iout 0 0.6\n"
    append text "Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))\n"
    set selects {}
    for {set bit 14} {$bit >= 0} {incr bit -1} {
        lappend selects sel$bit
        append text "Vsel$bit sel$bit 0 0\n"
    }
    append text "Xdut vdd vss iref iout [join $selects] rs_idac8\n.control\n"
    foreach {pattern point} $patterns {
        lassign $point number voltage
        for {set bit 0} {$bit < 15} {incr bit} {
            append text "alter Vsel$bit dc = [expr {($number >> $bit) & 1 ? {{vdd}} : 0}]\n"
        }
        if {$voltage ne ""} {
            append text "alter Vout dc = $voltage\n"
        }
        append text "op\nlet $pattern = -i(vout)\nprint $pattern\n"
        if {$voltage ne ""} {
            append text "alter Vout dc = 0.6\n"
        }
    }
    append text ".endc\n.end\n"

    # Run them and read every current
    set output [run_deck $folder $name $text $home]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> pattern value]} {
            dict set result $pattern $value
        }
    }
    foreach {pattern point} $patterns {
        if {![dict exists $result $pattern]} {
            ::rsdac::refuse "the operating point of $pattern printed nothing"
        }
    }
    return $result
}

# List the patterns of a cross-check
# Every component alone, then a pair of neighbouring codes and the two end
# codes of the central range, with the assemblies of a table.
proc ::rsdac::lin::check_patterns {numbers pair} {
    variable bits
    variable delta
    lassign [::rsdac::metrics::central $bits $delta] low high
    set patterns [list off 0]
    for {set k 0} {$k < 15} {incr k} {
        lappend patterns component$k [expr {1 << $k}]
    }
    foreach code [list $low $pair [expr {$pair + 1}] $high] {
        lappend patterns code$code [lindex $numbers $code]
    }
    return $patterns
}

# Compare operating points with measured components
# Gives the components that the points give, each one's difference in lsb,
# the largest difference, and the |DNL| of the pair with the points' own
# end-point LSB.
proc ::rsdac::lin::compare_points {op currents lsb pair} {
    variable bits
    variable delta
    lassign [::rsdac::metrics::central $bits $delta] low high
    set points {}
    set differences {}
    set worst 0.0
    for {set k 0} {$k < 15} {incr k} {
        set point [expr {[dict get $op component$k] - [dict get $op off]}]
        set difference [expr {([lindex $currents $k] - $point) / $lsb}]
        lappend points $point
        lappend differences $difference
        set worst [expr {max($worst, abs($difference))}]
    }
    set op_lsb [expr {([dict get $op code$high] - [dict get $op code$low]) / ($high - $low)}]
    set dnl [expr {abs(([dict get $op code[expr {$pair + 1}]] - [dict get $op code$pair]) / $op_lsb - 1.0)}]
    return [dict create points $points differences $differences worst $worst dnl $dnl]
}
