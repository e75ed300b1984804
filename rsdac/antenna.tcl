# Antenna report reader

namespace eval ::rsdac::antenna {
    # Match one violation as Magic's antennacheck prints it under debug
    variable pattern {Cell: (\S+)\nAntenna violation detected at plane (\S+)( contact)?\nEffective antenna ratio (\S+) > limit (\S+)\nGate rect \((-?[0-9]+) (-?[0-9]+)\) to \((-?[0-9]+) (-?[0-9]+)\)\nAntenna rect \((-?[0-9]+) (-?[0-9]+)\) to \((-?[0-9]+) (-?[0-9]+)\)}
}

# Read the violations from Magic's antennacheck
# Magic prints its progress on one channel and each violation on the other,
# so the two come in apart. Gives a list of dicts with the cell, plane,
# ratio, limit and the gate and antenna rectangles in Magic units. A check
# that did not run to its end, or a violation that cannot be read, is
# refused.
proc ::rsdac::antenna::parse {progress report} {
    variable pattern
    foreach marker {"Running antenna checks." "antennacheck finished."} {
        if {[string first $marker $progress] < 0} {
            ::rsdac::refuse "Magic's antenna check did not run to its end: no '$marker'"
        }
    }

    # Read every violation
    set violations {}
    foreach {whole cell plane contact ratio limit gx1 gy1 gx2 gy2 ax1 ay1 ax2 ay2} \
            [regexp -all -inline $pattern $report] {
        foreach value [list $ratio $limit] {
            if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                ::rsdac::refuse "cannot read the antenna ratio '$value' in:\n$whole"
            }
        }
        lappend violations [dict create cell $cell plane $plane$contact \
            ratio $ratio limit $limit gate [list $gx1 $gy1 $gx2 $gy2] \
            antenna [list $ax1 $ay1 $ax2 $ay2]]
    }

    # Refuse a violation that the pattern missed
    set found [regexp -all {Antenna violation detected} $report]
    if {$found != [llength $violations]} {
        ::rsdac::refuse "cannot read Magic's antenna report: $found violations printed, [llength $violations] read"
    }
    return $violations
}

# Find the violation furthest over its limit
proc ::rsdac::antenna::worst {violations} {
    if {[llength $violations] == 0} {
        ::rsdac::refuse "no violation to rank"
    }
    set worst [lindex $violations 0]
    foreach violation [lrange $violations 1 end] {
        if {[dict get $violation ratio] / [dict get $violation limit] \
                > [dict get $worst ratio] / [dict get $worst limit]} {
            set worst $violation
        }
    }
    return $worst
}
