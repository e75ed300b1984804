# rs_idac8 LEF abstract

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::layout::home rs_idac8.tcl]

# Stop Magic's crash backups
crashbackups stop

# Cover the block's met4 with an obstruction
# Magic's lef write -hide obstructs each layer over the extent of its own
# wiring only, which on met4 is the IOUT bar. Chip wiring must stay off the
# whole block, so obsm4 fills every place that met4 leaves free. The kit
# locks the obstruction layers, and painting one over metal keeps the metal.
proc ::layout::cover_metal4 {} {
    variable cell_width
    variable cell_height
    tech unlock obsm4
    rect obsm4 0 0 $cell_width $cell_height
    tech lock obsm4
}

# Write the abstract with a header that names its generator
proc ::layout::write_lef {path} {
    set raw [file rootname $path]_magic.lef
    lef write $raw -hide
    if {![file isfile $raw]} {
        error "Magic wrote no LEF to $raw"
    }
    set fh [open $raw r]
    set text [read $fh]
    close $fh
    file delete $raw
    set header [join [list "# rs_idac8 abstract" \
        "# Written by Magic's lef write from layout/lef.tcl, in the session that draws the" \
        "# block with layout/rs_idac8.tcl; do not edit."] \n]
    set fh [open $path w]
    puts -nonewline $fh $header\n$text
    close $fh
}

# Draw the block and write its LEF
# An error quits Magic with a non-zero code, so make stops instead of
# leaving Magic at its prompt.
set failed [catch {
    puts "lef.tcl: drawing rs_idac8"
    ::layout::rs_idac8
    select top cell
    ::layout::cover_metal4
    set folder [file join $::layout::root build lef]
    file mkdir $folder
    ::layout::write_lef [file join $folder rs_idac8.lef]
    puts "lef.tcl: wrote [file join build lef rs_idac8.lef]"
} message]
if {$failed} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
