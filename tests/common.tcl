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
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    exec sh -c "cd $copy && magic -dnull -noconsole -rcfile $rc layout/build.tcl rs_idac8 </dev/null >/dev/null 2>&1"
    return [file join $copy build gds rs_idac8.gds]
}
