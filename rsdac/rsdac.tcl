# rsdac package

namespace eval ::rsdac {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

# Report a refused input
# The command line prints the message and exits with code 1. A detail word
# lets a caller tell one refusal from another.
proc ::rsdac::refuse {message {detail {}}} {
    return -code error -errorcode [list RSDAC REFUSED {*}$detail] $message
}

# Parse command options into a dict
# Every option takes one value. A required name must be given. An optional
# name takes its default, or stays out of the dict when its default is empty.
proc ::rsdac::options {arguments required {optional {}}} {
    if {[llength $arguments] % 2} {
        refuse "option '[lindex $arguments end]' has no value"
    }
    set allowed [concat $required [dict keys $optional]]
    set result {}
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || $key ni $allowed} {
            refuse "unknown option '$name'; the options are -[join $allowed { -}]"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            refuse "-$key is required"
        }
    }
    dict for {key default} $optional {
        if {![dict exists $result $key] && $default ne ""} {
            dict set result $key $default
        }
    }
    return $result
}

# Load the parts
foreach part {params netlist weights metrics files search sample calibrate study pelgrom size place ring antenna lin expiry sclpf} {
    source [file join $::rsdac::home $part.tcl]
}

package provide rsdac 0.1
