# Small guard-ring layouts for the ring check tests

# Read the variant and the output path
# Magic passes its whole command line in argv, so the two words after this
# script are taken.
set script [file normalize [info script]]
set index [lsearch -exact [lmap word $argv {file normalize $word}] $script]
lassign [lrange $argv [expr {$index + 1}] end] variant path

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

cellname create ring_case
load ring_case

# Draw a device in the middle
rect ndiff 4.0 4.0 5.0 6.0
rect poly 3.8 4.8 5.2 5.0

# Draw the ring and the ground
# tied labels VSS on the local interconnect over a contact row of the ring;
# floating draws the same ring with the label on a met1 piece that touches
# nothing; none draws the label alone.
switch -- $variant {
    tied {
        rect psd 0 0 10 0.41
        rect psd 0 9.59 10 10
        rect psd 0 0 0.41 10
        rect psd 9.59 0 10 10
        rect psc 0.12 0.12 9.88 0.29
    }
    floating {
        rect psd 0 0 10 0.41
        rect psd 0 9.59 10 10
        rect psd 0 0 0.41 10
        rect psd 9.59 0 10 10
        rect metal1 0 -2 10 -1.5
    }
    none {
        rect metal1 0 -2 10 -1.5
    }
    default {
        puts "ring_layout.tcl: unknown variant '$variant'"
        exit 1
    }
}
if {$variant eq "tied"} {
    box values 0.12um 0.12um 9.88um 0.29um
    label VSS c locali
} else {
    box values 0um -2um 10um -1.5um
    label VSS c metal1
}
port make 1
gds write $path
quit -noprompt
