# Engine input files

namespace eval ::rsdac::files {
    # Match a plain decimal number
    # Tcl would also take NaN, Inf and hexadecimal forms, which no bench prints.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a file into its meaningful lines
# Gives a list of line number and text pairs, without blanks and # comments.
proc ::rsdac::files::lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "$what file $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend result $number $line
    }
    if {[llength $result] == 0} {
        ::rsdac::refuse "$what file $path is empty"
    }
    return $result
}

# Read a file of numeric columns
# Every line must hold count finite numbers. what names the file in a
# refusal, and expected says what a line holds.
proc ::rsdac::files::numeric_rows {path what count expected} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "$what $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set index 0
    foreach line [split [string trim $text] \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            ::rsdac::refuse "$what $path line $index: expected $expected, found '$line'"
        }
        foreach word $words {
            if {![regexp $number $word] || abs(double($word)) > 1e300} {
                ::rsdac::refuse "$what $path line $index: '$word' is not a finite number"
            }
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    return $rows
}

# Read a file of numbered states
# wrdata writes a dc sweep's state as its scale before each value, so a line
# holds the state and one value, states 0 to count - 1 in order. quantity
# names the value in a refusal. Gives the values.
proc ::rsdac::files::state_values {path count quantity} {
    set what "state file"
    set values {}
    set number 0
    foreach row [numeric_rows $path $what 2 "a state and $quantity"] {
        incr number
        lassign $row state value
        set expected [expr {$number - 1}]
        if {$expected >= $count} {
            ::rsdac::refuse "$what $path holds more than $count states"
        }
        if {abs($state - $expected) > 1e-6} {
            ::rsdac::refuse "$what $path line $number: state [format %g $state] where state $expected belongs"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        ::rsdac::refuse "$what $path holds [llength $values] states, not $count"
    }
    return $values
}

# Split off the header
# The header is the leading lines of the form 'key value' with a known key.
proc ::rsdac::files::header {path lines keys} {
    set header {}
    set body {}
    set in_header 1
    foreach {number line} $lines {
        set key [lindex [split $line] 0]
        if {$in_header && $key in $keys} {
            if {[llength $line] != 2} {
                ::rsdac::refuse "$path line $number: expected '$key value', found '$line'"
            }
            if {[dict exists $header $key]} {
                ::rsdac::refuse "$path line $number: $key is given twice"
            }
            dict set header $key [lindex $line 1]
            continue
        }
        set in_header 0
        lappend body $number $line
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            ::rsdac::refuse "$path has no '$key' line in its header"
        }
    }
    return [list $header $body]
}

# Read component values
# The values are currents or weights, one a line, in canonical component
# order. They are scaled by the mean unit, so they sum to 2^N0 - 1.
proc ::rsdac::files::components {path} {
    lassign [header $path [lines $path components] {bits grouping}] header body
    set bits [dict get $header bits]
    set grouping [dict get $header grouping]
    set nominal [::rsdac::weights::nominal $grouping $bits]

    # Check each value
    set values {}
    foreach {number line} $body {
        if {![regexp $::rsdac::files::number $line] || abs(double($line)) > 1e300} {
            ::rsdac::refuse "$path line $number: '$line' is not a finite number"
        }
        if {$line <= 0} {
            ::rsdac::refuse "$path line $number: $line is not above zero"
        }
        lappend values [expr {double($line)}]
    }
    if {[llength $values] != [llength $nominal]} {
        ::rsdac::refuse "$path holds [llength $values] components; the $grouping set at\
            $bits bits has [llength $nominal]"
    }

    # Scale by the mean unit
    set units [expr {(1 << $bits) - 1}]
    set total [tcl::mathop::+ {*}$values]
    set weights [lmap value $values {expr {$value * $units / $total}}]
    return [dict create bits $bits grouping $grouping nominal $nominal values $values \
        weights $weights]
}

# Read an assignment of assemblies to codes
# Each line is a code and its assembly, a string of 0 and 1 with one
# character a component in canonical order.
proc ::rsdac::files::assignment {path components} {
    lassign [header $path [lines $path assignment] {bits grouping resolution}] header body
    set bits [dict get $header bits]
    set grouping [dict get $header grouping]
    set resolution [dict get $header resolution]
    if {$bits != [dict get $components bits] || $grouping ne [dict get $components grouping]} {
        ::rsdac::refuse "$path is for $grouping at $bits bits; the components are\
            [dict get $components grouping] at [dict get $components bits] bits"
    }
    if {![string is integer -strict $resolution] || $resolution < $bits
        || $resolution > $bits + 8} {
        ::rsdac::refuse "$path: resolution must be a whole number from $bits to\
            [expr {$bits + 8}], not '$resolution'"
    }

    # Read one assembly a code
    set count [llength [dict get $components nominal]]
    set codes [expr {1 << $resolution}]
    set assemblies [dict create]
    foreach {number line} $body {
        lassign $line code assembly
        if {[llength $line] != 2 || ![string is integer -strict $code] || $code < 0
            || $code >= $codes} {
            ::rsdac::refuse "$path line $number: expected a code from 0 to\
                [expr {$codes - 1}] and an assembly, found '$line'"
        }
        if {[string length $assembly] != $count || ![regexp {^[01]+$} $assembly]} {
            ::rsdac::refuse "$path line $number: the assembly must be $count characters\
                of 0 and 1, not '$assembly'"
        }
        if {[dict exists $assemblies $code]} {
            ::rsdac::refuse "$path line $number: code $code is given twice"
        }
        dict set assemblies $code $assembly
    }
    if {[dict size $assemblies] != $codes} {
        ::rsdac::refuse "$path assigns [dict size $assemblies] codes; resolution\
            $resolution needs $codes"
    }
    set ordered {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend ordered [dict get $assemblies $code]
    }
    return [dict create resolution $resolution assemblies $ordered]
}
