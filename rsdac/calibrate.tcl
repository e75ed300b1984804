# Code table and stamp

package require md5

namespace eval ::rsdac::calibrate {
    variable rom_words 1024
    variable rom_width 15
    variable criteria {nearest dnl}

    # Judge the least-DNL criterion over the central 95 % of codes
    variable delta 0.95
}

# Choose the assembly of every code
# nearest takes each code's nearest reference, as the paper does. dnl takes,
# among each code's candidates, the sequence whose largest |DNL| over the
# central codes is least; it makes the N0-bit table only.
proc ::rsdac::calibrate::assemblies {weights bits resolution criterion count} {
    variable criteria
    variable delta
    if {$criterion ni $criteria} {
        ::rsdac::refuse "criterion '$criterion' is not known; the criteria are [join $criteria {, }]"
    }
    if {$criterion eq "nearest"} {
        return [::rsdac::search::assign $weights $bits $resolution exact]
    }
    if {$resolution != $bits} {
        ::rsdac::refuse "the dnl criterion makes the $bits-bit table only, not resolution $resolution"
    }
    return [::rsdac::search::dnl_assign $weights $bits $count $delta]
}

# Write the code table as a ROM image
# One line a word of four hex digits, bit k driving SEL[k]. Words past the
# last code of the resolution are 0, every component off.
proc ::rsdac::calibrate::rom {components resolution numbers} {
    variable rom_words
    variable rom_width
    set count [llength [dict get $components nominal]]
    if {$count > $rom_width} {
        ::rsdac::refuse "the ROM is $rom_width bits wide; the set has $count components"
    }
    if {[llength $numbers] > $rom_words} {
        ::rsdac::refuse "the ROM holds $rom_words codes; resolution $resolution needs\
            [llength $numbers]"
    }
    set lines {}
    foreach number $numbers {
        lappend lines [format %04x $number]
    }
    while {[llength $lines] < $rom_words} {
        lappend lines 0000
    }
    return [join $lines \n]\n
}

# Write the stamp of a table
# It records the currents the table was made from and the table's digest, so
# that a bench can refuse a table that is missing, stale or not its own.
proc ::rsdac::calibrate::stamp {path components resolution rom {criterion nearest} {count 1}} {
    set lines [list "# Written by rsdac calibrate" "components $path" \
        "bits [dict get $components bits]" "grouping [dict get $components grouping]" \
        "resolution $resolution" "criterion $criterion"]
    if {$criterion ne "nearest"} {
        lappend lines "candidates $count"
    }
    lappend lines "table_md5 [string tolower [md5::md5 -hex $rom]]"
    set index 0
    foreach value [dict get $components values] {
        lappend lines "current $index $value"
        incr index
    }
    return [join $lines \n]\n
}

# Read a stamp that must belong to a table
# Refuses a missing stamp and one whose digest is not the table's, and gives
# the stamp's text for the caller's own values.
proc ::rsdac::calibrate::read_stamp {path table} {
    if {![file isfile $path]} {
        ::rsdac::refuse "stamp $path is missing, so the table is not this run's"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^table_md5 ([0-9a-f]{32})$} $text -> digest]} {
        ::rsdac::refuse "stamp $path has no table_md5 line"
    }
    if {$digest ne [string tolower [md5::md5 -hex $table]]} {
        ::rsdac::refuse "the table's digest differs from its stamp's, so the table is stale"
    }
    return $text
}
