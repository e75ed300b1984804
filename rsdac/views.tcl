# Symbol and testbench checks

namespace eval ::rsdac::views {
    # Set how far the testbench's full scale may lie from the dc bench's
    variable full_scale_tolerance 1e-4
}

# Read the pins of an xschem symbol in their order
# A pin is a box on layer 5 with its name among its properties, one line
# each. A file that is no xschem symbol, or a pin box that does not read,
# is refused with the pin's name where the line gives one.
proc ::rsdac::views::symbol_pins {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "symbol $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    if {![string match "v \{xschem version=*" [lindex $lines 0]]} {
        ::rsdac::refuse "symbol $path does not begin as an xschem file"
    }
    set pins {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "B 5 *" $line]} {
            continue
        }
        set position [expr {[llength $pins] + 1}]
        set pin [expr {[regexp {name=([^\s\}]+)} $line -> name] ? "pin $name" : "pin $position"}]
        set box {^B 5 (\S+) (\S+) (\S+) (\S+) \{([^\{\}]*)\}$}
        if {![regexp $box $line -> x1 y1 x2 y2 properties]} {
            ::rsdac::refuse "symbol $path line $number: $pin is garbled: '$line'"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                ::rsdac::refuse "symbol $path line $number: $pin has '$value' for a coordinate"
            }
        }
        if {![regexp {(?:^|\s)name=(\S+)} $properties -> name]} {
            ::rsdac::refuse "symbol $path line $number: $pin has no name"
        }
        lappend pins $name
    }
    if {[llength $pins] == 0} {
        ::rsdac::refuse "symbol $path has no pin"
    }
    return $pins
}

# Read the ports of a cell from its .subckt line
# Continuation lines that begin with + belong to it, and parameters end it.
proc ::rsdac::views::subckt_pins {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "netlist $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            return $pins
        }
    }
    ::rsdac::refuse "netlist $path has no .subckt $cell"
}

# Compare a symbol's pins with the .subckt's, names and order
# A pin named twice, a pin missing, a pin too many and a pin out of place
# are each refused with the pin's name.
proc ::rsdac::views::compare_pins {symbol subckt} {
    set seen {}
    foreach pin $symbol {
        if {[dict exists $seen $pin]} {
            ::rsdac::refuse "the symbol names pin $pin twice"
        }
        dict set seen $pin 1
    }
    foreach pin $subckt {
        if {$pin ni $symbol} {
            ::rsdac::refuse "the symbol has no pin $pin, which the .subckt has"
        }
    }
    foreach pin $symbol {
        if {$pin ni $subckt} {
            ::rsdac::refuse "the symbol's pin $pin is not in the .subckt"
        }
    }
    set position 0
    foreach pin $symbol expected $subckt {
        incr position
        if {$pin ne $expected} {
            ::rsdac::refuse "the symbol has pin $pin at place $position, where the .subckt has $expected"
        }
    }
}

# Read a figure that ngspice printed as 'name = value'
# The figure must stand in the log once, as a finite number.
proc ::rsdac::views::printed {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "log $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] == 0} {
        ::rsdac::refuse "log $path prints no $name"
    }
    if {[llength $values] > 2} {
        ::rsdac::refuse "log $path prints $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![regexp $::rsdac::files::number $value] || abs(double($value)) > 1e300} {
        ::rsdac::refuse "log $path gives $name as '$value', which is no finite number"
    }
    return [expr {double($value)}]
}

# Compare the testbench's full scale with the dc bench's
# Gives the relative difference, and refuses one past the tolerance.
proc ::rsdac::views::compare_full_scale {bench reference} {
    variable full_scale_tolerance
    if {$reference <= 0} {
        ::rsdac::refuse "the dc bench's full scale is $reference uA, not above zero"
    }
    set difference [expr {($bench - $reference) / $reference}]
    if {abs($difference) > $full_scale_tolerance} {
        ::rsdac::refuse [format "the testbench's full scale %.6f uA differs from the dc bench's\
            %.6f uA by %+.4f %%, past %.2f %%" $bench $reference [expr {$difference * 100}] \
            [expr {$full_scale_tolerance * 100}]]
    }
    return $difference
}

# Check the testbench's netlist for its block
# xschem writes a line that says IS MISSING when it cannot find a symbol,
# and still exits 0.
proc ::rsdac::views::check_bench_netlist {path cell pins} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "testbench netlist $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[regexp -line {^\*.*IS MISSING.*$} $text line]} {
        ::rsdac::refuse "testbench netlist $path: xschem found no symbol: '[string trim $line]'"
    }
    regsub -all {\n\+} $text { } text
    set instances [regexp -all -inline -line "^x\\S* .* $cell\$" [string tolower $text]]
    if {[llength $instances] != 1} {
        ::rsdac::refuse "testbench netlist $path has [llength $instances] instances of $cell, not 1"
    }
    set nodes [expr {[llength [lindex $instances 0]] - 2}]
    if {$nodes != $pins} {
        ::rsdac::refuse "testbench netlist $path joins $cell at $nodes nodes, not $pins"
    }
}
