# Filter layout probe for the layout tests

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    layout sclpf_top.tcl]
crashbackups stop

# Draw the block without writing it
set failed [catch {
    ::layout::sclpf::rs_sclpf
    load rs_sclpf
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "probe: drc [drc list count total]"

    # Print each pin with its layer and rectangle
    lassign [dict get $::layout::sizes rs_sclpf] width height
    puts "probe: size $width $height"
    dict for {name rect} [dict get $::layout::ports rs_sclpf] {
        puts "probe: pin $name $rect"
    }

    # Print the core's placement, bottom row first
    foreach row [::layout::sclpf::top::core] {
        puts "probe: row $row"
    }

    # Count the units by the cell they instance
    set units 0
    foreach use [cellname list childinst rs_sclpf] {
        if {[string match unit_* $use]} {
            incr units
        }
    }
    puts "probe: units $units"
} message]
if {$failed} {
    puts "probe: error $message"
    exit 1
}
quit -noprompt
