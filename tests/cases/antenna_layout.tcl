# Small antenna layouts for the antenna check tests

# Read the variant, the line's length in um and the output path
# Magic passes its whole command line in argv, so the three words after this
# script are taken.
set script [file normalize [info script]]
set index [lsearch -exact [lmap word $argv {file normalize $word}] $script]
lassign [lrange $argv [expr {$index + 1}] end] variant length path

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a minimum nfet whose gate climbs to a met2 line
# The gate is 0.42 um by 0.15 um at (x, y + 0.3). Its poly contact, mcon and
# via1 stack at (x + 0.885, y + 0.375), inside a met2 line 0.5 um wide that
# runs from x + 0.6 for the given length, so the line's sidewall has no
# notch.
proc gate_line {x y length} {
    rect ndiff $x $y [expr {$x + 0.42}] [expr {$y + 0.75}]
    rect nfet $x [expr {$y + 0.3}] [expr {$x + 0.42}] [expr {$y + 0.45}]
    rect poly [expr {$x - 0.13}] [expr {$y + 0.3}] [expr {$x + 0.72}] [expr {$y + 0.45}]
    rect poly [expr {$x + 0.72}] [expr {$y + 0.24}] [expr {$x + 1.05}] [expr {$y + 0.51}]
    rect locali [expr {$x + 0.72}] [expr {$y + 0.29}] [expr {$x + 1.05}] [expr {$y + 0.46}]
    rect pc [expr {$x + 0.8}] [expr {$y + 0.29}] [expr {$x + 0.97}] [expr {$y + 0.46}]
    rect mcon [expr {$x + 0.8}] [expr {$y + 0.29}] [expr {$x + 0.97}] [expr {$y + 0.46}]
    rect metal1 [expr {$x + 0.725}] [expr {$y + 0.215}] [expr {$x + 1.045}] [expr {$y + 0.535}]
    rect metal2 [expr {$x + 0.6}] [expr {$y + 0.125}] [expr {$x + 0.6 + $length}] [expr {$y + 0.625}]
    rect via1 [expr {$x + 0.755}] [expr {$y + 0.245}] [expr {$x + 1.015}] [expr {$y + 0.505}]
}

# Draw an n+ diode of 0.45 um by 0.45 um under a met2 line at (x, y)
proc diode {x y} {
    rect ndiode $x [expr {$y + 0.15}] [expr {$x + 0.45}] [expr {$y + 0.6}]
    rect locali [expr {$x + 0.06}] [expr {$y + 0.21}] [expr {$x + 0.39}] [expr {$y + 0.54}]
    rect ndic [expr {$x + 0.14}] [expr {$y + 0.29}] [expr {$x + 0.31}] [expr {$y + 0.46}]
    rect mcon [expr {$x + 0.14}] [expr {$y + 0.29}] [expr {$x + 0.31}] [expr {$y + 0.46}]
    rect metal1 [expr {$x + 0.065}] [expr {$y + 0.215}] [expr {$x + 0.385}] [expr {$y + 0.535}]
    rect via1 [expr {$x + 0.095}] [expr {$y + 0.245}] [expr {$x + 0.355}] [expr {$y + 0.505}]
}

# Join a line at y 0 to a 40 um line at y 5 um on met3
# The via2s sit near the start of the lines, 40 um from the first gate.
proc join_lines {} {
    foreach y {0 5} {
        rect via2 40.1 [expr {$y + 0.235}] 40.38 [expr {$y + 0.515}]
    }
    rect metal3 40.05 0.185 40.43 5.565
}

cellname create antenna_case
load antenna_case

# Draw the variant
# line is one gate on a met2 line of the given length, and diode adds a
# diode under the line. split adds a second gate on a 40 um line with a
# diode of its own, joined to the first line only on met3, so the first
# line has no diode until met3 is made.
switch -- $variant {
    line {
        gate_line 0 0 $length
    }
    diode {
        gate_line 0 0 $length
        diode 2.0 0
    }
    split {
        gate_line 0 0 $length
        gate_line 0 5 40
        join_lines
        diode 2.0 5
    }
    default {
        puts "antenna_layout.tcl: unknown variant '$variant'"
        exit 1
    }
}

# Name the gate's net
box values 5um 0.125um 5.5um 0.625um
label SEL c metal2
port make 1
gds write $path
quit -noprompt
