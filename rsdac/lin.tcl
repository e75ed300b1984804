# Lin bench steps

namespace eval ::rsdac::lin {
    # Set the run's timing in seconds
    # Each step of a sequence is held for one clock period and sampled at the
    # clock edge that ends it. A code that follows a large step is named
    # twice, so that it settles for two periods and only the second is
    # sampled: the first code after a load edge, the phase 1 codes that switch
    # a component of 15 units or more, and every phase 2 code, since even
    # neighbouring codes may take assemblies far apart. At ss and -40 C one
    # period left the 117-unit component 0.10 LSB low against an operating
    # point, and a neighbour 0.018 LSB off.
    variable hold 2e-6
    variable start_codes 16
    variable large_component 15

    # Set the sweep rule
    variable pairs 6
    variable delta 0.95
    variable bits 8
    variable grouping un

    # Name the run's files, which the code table module reads by these names
    variable table_file lin_table.hex
    variable sequence_file lin_sequence.hex
    variable stamp_file lin_table.stamp
    variable components_file lin_components.txt
    variable tenbit_prefix lin_table10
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

# Give the current sunk at the end of each held code
# The waveform is i(Vout), which is negative while the block sinks. Code k of
# a phase starting at start is held from start + k hold to start + (k + 1)
# hold.
proc ::rsdac::lin::held {wave start count} {
    variable hold
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {-[at $wave [expr {$start + ($k + 1) * $hold}]]}]
    }
    return $result
}

# Give the start-up sequence of phase 1
# Code 0 holds every component off and code k component k - 1 alone.
proc ::rsdac::lin::start_sequence {} {
    variable start_codes
    variable large_component
    variable grouping
    variable bits
    set weights [::rsdac::weights::nominal $grouping $bits]
    set sequence {0 0}
    for {set k 1} {$k < $start_codes} {incr k} {
        set switched [lindex $weights [expr {$k - 1}]]
        if {$k > 1} {
            set switched [expr {max($switched, [lindex $weights [expr {$k - 2}]])}]
        }
        if {$switched >= $large_component} {
            lappend sequence $k
        }
        lappend sequence $k
    }
    return $sequence
}

# Give the settled current of each code of a sequence
# A code named twice keeps its later sample.
proc ::rsdac::lin::sampled {wave start sequence} {
    set result [dict create]
    foreach code $sequence current [held $wave $start [llength $sequence]] {
        dict set result $code $current
    }
    return $result
}

# Give the component currents of phase 1
# A component's current is its code's current less code 0's, so the off
# switches' leakage cancels.
proc ::rsdac::lin::components {wave} {
    variable start_codes
    set levels [sampled $wave 0.0 [start_sequence]]
    set off [dict get $levels 0]
    set currents {}
    for {set k 1} {$k < $start_codes} {incr k} {
        lappend currents [expr {[dict get $levels $k] - $off}]
    }
    return [list $off $currents]
}

# Give the time at which phase 2 begins
proc ::rsdac::lin::phase2_start {} {
    variable hold
    return [expr {[llength [start_sequence]] * $hold}]
}

# Name a sweep's codes in order, each twice
proc ::rsdac::lin::sweep_sequence {codes} {
    set sequence {}
    foreach code $codes {
        lappend sequence $code $code
    }
    return $sequence
}

# Write the phase 1 files
# The start-up table enables component k - 1 alone at code k, and the
# sequence steps through codes 0 to 15. Any stamp of an earlier run goes.
proc ::rsdac::lin::start_files {folder} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable start_codes
    file delete -force [file join $folder $stamp_file]
    set words [list 0000]
    for {set k 1} {$k < $start_codes} {incr k} {
        lappend words [format %04x [expr {1 << ($k - 1)}]]
    }
    while {[llength $words] < $::rsdac::calibrate::rom_words} {
        lappend words 0000
    }
    ::rsdac::study::write_file [file join $folder $table_file] [join $words \n]\n
    set codes [lmap code [start_sequence] {format %04x $code}]
    ::rsdac::study::write_file [file join $folder $sequence_file] [join $codes \n]\n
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
# no file to read and stops the run, rather than leave the start-up table in
# place. ngspice ignores the exit code of its shell command.
proc ::rsdac::lin::calibrate_run {wave_path folder criterion} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable components_file
    variable tenbit_prefix
    variable pairs
    variable bits
    variable grouping
    foreach name [list $table_file $sequence_file $stamp_file] {
        file delete -force [file join $folder $name]
    }
    lassign [components [read_wave $wave_path]] off currents

    # Write the component file and calibrate
    set lines [list "# component currents of phase 1, code 0 at [format %.10g $off] A" \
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
    set tenbit [::rsdac::search::assign $weights $bits [expr {$bits + 2}] exact]
    set rom10 [::rsdac::calibrate::rom $components [expr {$bits + 2}] $tenbit]

    # Choose the sweep and write everything
    set codes [sweep_codes [predicted $currents $numbers] $pairs]
    set sequence [sweep_sequence $codes]
    ::rsdac::study::write_file [file join $folder $sequence_file] [join [lmap code $sequence {format %04x $code}] \n]\n
    ::rsdac::study::write_file [file join $folder $tenbit_prefix.hex] $rom10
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
    if {![file isfile $stamp_path]} {
        ::rsdac::refuse "stamp $stamp_path is missing, so the table is not this run's"
    }
    set fh [open $stamp_path r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^table_md5 ([0-9a-f]{32})$} $text -> digest]} {
        ::rsdac::refuse "stamp $stamp_path has no table_md5 line"
    }
    if {$digest ne [string tolower [md5::md5 -hex $rom]]} {
        ::rsdac::refuse "the table's digest differs from its stamp's, so the table is stale"
    }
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
# Reads the run's waveform, table, stamp and sequence in its folder, refuses
# any that is missing, stale or garbled, and gives the figures.
proc ::rsdac::lin::judge_run {folder wave_path} {
    variable table_file
    variable sequence_file
    variable stamp_file
    variable bits
    set wave [read_wave $wave_path]
    lassign [components $wave] off currents
    lassign [read_table [file join $folder $table_file]] numbers rom
    check_stamp [file join $folder $stamp_file] $rom $currents
    set codes [read_sequence [file join $folder $sequence_file]]

    # Sample phase 2
    set measured [sampled $wave [phase2_start] $codes]
    return [figures $currents [lrange $numbers 0 [expr {(1 << $bits) - 1}]] $measured]
}

# Solve the block at one operating point for each SEL pattern
# header is a run's deck up to the bench, with the models, the sample and
# the temperature. patterns alternates names and 15-bit SEL numbers. Gives
# a dict of each name's output current.
proc ::rsdac::lin::operating_points {folder name header patterns {home {}}} {
    # Find the run's start-up file
    # signoff's runs read a .spiceinit from its spice folder as their home,
    # and the mismatch that ngspice draws depends on the settings there.
    if {$home eq ""} {
        set home [file join [file dirname [file dirname [file dirname $folder]]] spice]
    }
    if {![file exists [file join $home .spiceinit]]} {
        ::rsdac::refuse "no .spiceinit in $home, so the run's settings are unknown"
    }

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
    foreach {pattern number} $patterns {
        for {set bit 0} {$bit < 15} {incr bit} {
            append text "alter Vsel$bit dc = [expr {($number >> $bit) & 1 ? {{vdd}} : 0}]\n"
        }
        append text "op\nlet $pattern = -i(vout)\nprint $pattern\n"
    }
    append text ".endc\n.end\n"
    ::rsdac::study::write_file [file join $folder $name.sp] $text

    # Run them and read every current
    if {[catch {exec env HOME=$home sh -c "cd [list $folder] && ngspice -b $name.sp 2>&1"} output]} {
        ::rsdac::refuse "ngspice failed on $name.sp: [lindex [split $output \n] end]"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> pattern value]} {
            dict set result $pattern $value
        }
    }
    foreach {pattern number} $patterns {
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
