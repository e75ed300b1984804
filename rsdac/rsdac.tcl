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
# about gives each name a line for the help, which -help in place of an
# option name asks for; the help comes back as a refusal of its own kind.
proc ::rsdac::options {arguments required {optional {}} {about {}}} {
    foreach {name value} $arguments {
        if {$name eq "-help"} {
            return -code error -errorcode {RSDAC HELP} [help $required $optional $about]
        }
    }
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

# Give the help of a set of options
# One line an option with its name, required or its default, and what it
# is. A default inside the project is shown from the project's root. An
# option that has no line in about is an error of the command's own.
proc ::rsdac::help {required optional about} {
    set rows {}
    foreach name $required {
        lappend rows -$name required $name
    }
    variable root
    dict for {name default} $optional {
        if {[string match $root/* $default]} {
            set default [string range $default [string length $root/] end]
        }
        lappend rows -$name [expr {$default eq "" ? "no default" : "default $default"}] $name
    }
    set width 0
    set given 0
    foreach {option state name} $rows {
        set width [expr {max($width, [string length $option])}]
        set given [expr {max($given, [string length $state])}]
    }
    set lines {}
    foreach {option state name} $rows {
        if {![dict exists $about $name]} {
            error "option -$name has no line of help"
        }
        lappend lines [format "  %-*s  %-*s  %s" $width $option $given $state [dict get $about $name]]
    }
    return [join $lines \n]
}

# Load the parts
foreach part {params netlist weights metrics files search sample calibrate study pelgrom size place ring antenna lin settle expiry drift views veriloga sclpf mc200 datasheet} {
    source [file join $::rsdac::home $part.tcl]
}

package provide rsdac 0.1
