# Shared test helpers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac
set rsdac [file join $root bin rsdac]
set cases [file join $root tests cases]
set scratch [makeDirectory scratch]
set block [file join $root rsdac rs_idac8_params.tcl]

# Run the command line, giving exit code and all output
proc run {args} {
    set failed [catch {exec tclsh $::rsdac {*}$args 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] 2]
    return [list $code $output]
}

# Find the process kit
# The tests refuse to guess a kit folder, so that a machine without the kit
# gives this message instead of a Magic or file error further on.
proc kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "tests need PDK_ROOT set to the folder that holds sky130A"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "tests need sky130A under PDK_ROOT, which is $::env(PDK_ROOT)"
    }
    return $::env(PDK_ROOT)
}

# Give a fresh path in the scratch folder
proc fresh {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    return $path
}

# Write a text file in the scratch folder
proc scratch_file {name text} {
    set path [fresh $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Read the figures that rsdac prints as 'name = value'
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Write a variant of the block's parameter file
# Each edit is a parameter name and its new value, or "" to drop the line.
proc variant {name edits} {
    set fh [open $::block r]
    set text [read $fh]
    close $fh
    foreach {param value} $edits {
        set pattern "(?n)^param $param \[^\n\]*\n"
        if {![regexp $pattern $text]} {
            error "the block file has no parameter $param"
        }
        set line [expr {$value eq "" ? "" : "param $param $value\n"}]
        regsub $pattern $text $line text
    }
    return [scratch_file $name.tcl $text]
}

# Copy the sources to draw the block apart from the build tree
proc block_copy {name} {
    set copy [fresh $name]
    file mkdir $copy
    foreach folder {layout rsdac bin tests} {
        file copy [file join $::root $folder] $copy
    }
    return $copy
}

# Draw rs_idac8 in a copy
proc draw_block {copy} {
    set pdk [kit_root]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd $copy && magic -dnull -noconsole -rcfile $rc layout/build.tcl rs_idac8 </dev/null >/dev/null 2>&1"
    return [file join $copy build gds rs_idac8.gds]
}

# Draw rs_idac8 as committed, once for every file
# The drawing in build/tests is reused only while it is newer than every
# file that it is drawn from. It takes the time at which its sources were
# copied, so a source saved during a drawing makes that drawing stale. A new
# drawing is renamed into place, so a file never reads a half-written one.
proc shared_block {} {
    set gds [file join $::root build tests layout rs_idac8.gds]
    set sources [concat \
        [glob -type f -directory [file join $::root layout] *] \
        [glob -type f -directory [file join $::root rsdac] *] \
        [glob -type f -directory [file join [kit_root] sky130A libs.tech magic] *] \
        [list [file join $::root tests common.tcl]]]

    # Reuse a fresh drawing
    if {[file exists $gds]} {
        set newest [tcl::mathfunc::max {*}[lmap path $sources {file mtime $path}]]
        if {[file mtime $gds] > $newest} {
            return $gds
        }
    }

    # Draw and move into place
    set copied [clock seconds]
    set drawn [draw_block [block_copy shared_block]]
    file mkdir [file dirname $gds]
    set partial $gds.[pid]
    file copy -force $drawn $partial
    file mtime $partial $copied
    file rename -force $partial $gds
    return $gds
}

# Give a copy of the shared drawing of rs_idac8
# check_ring saves a flat cell beside the layout that it reads, so each
# file reads a copy in its own scratch folder.
proc block_layout {} {
    set copy [fresh rs_idac8.gds]
    file copy [shared_block] $copy
    return $copy
}

# Draw the shared layouts when run as a script
# tests/all.tcl runs this file before the test files start.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set gds [shared_block]
    set drawn [clock format [file mtime $gds] -format %H:%M:%S]
    puts "common.tcl: rs_idac8 in [file join build tests layout rs_idac8.gds], drawn from sources as of $drawn"
    file delete -force $scratch
}
