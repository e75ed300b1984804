# rs_sclpf layout build

source [file join [file dirname [file normalize [info script]]] sclpf_top.tcl]

# Stop Magic's crash backups
crashbackups stop

# Find the cell names after this script
# Magic passes its whole command line in argv, options included.
proc ::layout::sclpf::requested_cells {} {
    global argv
    set script [file normalize [info script]]
    set index [lsearch -exact [lmap word $argv {file normalize $word}] $script]
    if {$index < 0} {
        error "sclpf_build.tcl: cannot find itself on the command line"
    }
    return [lrange $argv [expr {$index + 1}] end]
}

# Draw one cell and write its GDS
# Each cell's generator draws the cells below it first, so that a cell's
# GDS holds its whole hierarchy.
proc ::layout::sclpf::build {name} {
    variable generators
    if {![dict exists $generators $name]} {
        error "no generator for cell $name; the filter's cells are [join [dict keys $generators] {, }]"
    }
    puts "sclpf_build.tcl: drawing $name"
    [dict get $generators $name]

    # Check the cell in Magic's full rules
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "sclpf_build.tcl: $name has $count Magic DRC errors"
    if {$count > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "sclpf_build.tcl:   $rule at [lindex $boxes 0]"
        }
    }

    # Write the GDS
    set folder [file join $::layout::root build gds]
    file mkdir $folder
    gds write [file join $folder $name.gds]
    puts "sclpf_build.tcl: wrote [file join build gds $name.gds]"
}

# Build every requested cell
# An error quits Magic with a non-zero code, so make stops instead of
# leaving Magic at its prompt.
set failed [catch {
    set cells [::layout::sclpf::requested_cells]
    if {[llength $cells] == 0} {
        error "sclpf_build.tcl: name the cells to draw"
    }
    foreach cell $cells {
        ::layout::sclpf::build $cell
    }
} message]
if {$failed} {
    puts stderr "sclpf_build.tcl: $message"
    exit 1
}
quit -noprompt
