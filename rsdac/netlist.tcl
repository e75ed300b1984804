# Netlist writer

namespace eval ::rsdac::netlist {
    # Kit devices with their smallest W and L in um
    # The MIM's smallest side is the kit's rule capm.1, the least capm width.
    variable kits {
        sky130 {
            nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt wmin 0.42 lmin 0.15}
            nfet_01v8     {model sky130_fd_pr__nfet_01v8     wmin 0.42 lmin 0.15}
            pfet_01v8     {model sky130_fd_pr__pfet_01v8     wmin 0.42 lmin 0.15}
            diode_pw2nd_05v5 {model sky130_fd_pr__diode_pw2nd_05v5 wmin 0.45 lmin 0.45}
            cap_mim_m3_1  {model sky130_fd_pr__cap_mim_m3_1  wmin 1.0  lmin 1.0}
        }
    }
    variable cells {rs_unit rs_unit_dummy rs_ref rs_vbc rs_idac8}
}

# List the cells
proc ::rsdac::netlist::cells {} {
    variable cells
    return $cells
}

# Give a cell's ports in order
proc ::rsdac::netlist::ports {cell} {
    switch -- $cell {
        rs_unit       {return {VBN VBC SEL IOUT VSS}}
        rs_unit_dummy {return {VSS}}
        rs_ref        {return {VBN VBC VSS}}
        rs_vbc        {return {VDD VBN VBC VSS}}
        rs_idac8      {return [concat {VDD VSS IREF IOUT} [select_pins]]}
    }
    ::rsdac::refuse "unknown cell '$cell'; the cells are [cells]"
}

# Name the SEL pins, SEL[14] first
# d_cosim and the buses of the benches take the most significant bit first.
proc ::rsdac::netlist::select_pins {} {
    set count [llength [::rsdac::weights::nominal $::rsdac::place::grouping $::rsdac::place::bits]]
    set pins {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins SEL\[$bit\]
    }
    return $pins
}

# List the block's instances
# The array follows the placement, then come the VBC branch and the antenna
# diodes of the SEL lines. VBN is the IREF pin.
proc ::rsdac::netlist::block_instances {params} {
    set lines {}
    foreach instance [::rsdac::place::instances $params] {
        lassign $instance name cell column row component
        switch -- $cell {
            rs_unit       {lappend lines "X$name IREF VBC SEL\[$component\] IOUT VSS rs_unit"}
            rs_ref        {lappend lines "X$name IREF VBC VSS rs_ref"}
            rs_unit_dummy {lappend lines "X$name VSS rs_unit_dummy"}
        }
    }
    lappend lines "Xvbc VDD IREF VBC VSS rs_vbc"

    # Tie each SEL line to the substrate in every core row and at its foot
    set kit [dict get $params kit]
    set rows [dict get $params array_rows]
    foreach pin [lreverse [select_pins]] {
        regexp {\[([0-9]+)\]} $pin -> bit
        for {set row 1} {$row <= $rows} {incr row} {
            lappend lines [diode $kit antenna_row${row}_$bit $pin diode_pw2nd_05v5 \
                [dict get $params antenna_row_w] [dict get $params antenna_row_l]]
        }
        lappend lines [diode $kit antenna_foot_$bit $pin diode_pw2nd_05v5 \
            [dict get $params antenna_foot_w] [dict get $params antenna_foot_l]]
    }
    return $lines
}

# Build one device line
# Checks the size against the kit's smallest W and L, so that no netlist names
# a size that the models lack.
proc ::rsdac::netlist::device {kit name drain gate source bulk kind w l} {
    variable kits
    set entry [dict get $kits $kit $kind]
    set wmin [dict get $entry wmin]
    set lmin [dict get $entry lmin]
    if {$w < $wmin - 1e-9} {
        ::rsdac::refuse "$name: W = $w um is below the $kind minimum of $wmin um"
    }
    if {$l < $lmin - 1e-9} {
        ::rsdac::refuse "$name: L = $l um is below the $kind minimum of $lmin um"
    }
    return [format "X%s %s %s %s %s %s w=%s l=%s" $name $drain $gate $source $bulk \
        [dict get $entry model] $w $l]
}

# Build one diode line from the substrate to a node
# The kit's diode takes its area in um2 and its perimeter in um scaled by
# 1e12 and 1e6, as Magic extracts them. Checks the size like a transistor's.
proc ::rsdac::netlist::diode {kit name node kind w l} {
    variable kits
    set entry [dict get $kits $kit $kind]
    foreach {size value} [list W $w L $l] {
        set least [dict get $entry [string tolower $size]min]
        if {$value < $least - 1e-9} {
            ::rsdac::refuse "$name: $size = $value um is below the $kind minimum of $least um"
        }
    }
    return [format "X%s VSS %s %s area=%g perim=%g" $name $node [dict get $entry model] \
        [expr {$w * $l * 1e12}] [expr {2 * ($w + $l) * 1e6}]]
}

# List a cell's devices
proc ::rsdac::netlist::devices {cell params} {
    set kit [dict get $params kit]
    set p $params
    set lines {}
    switch -- $cell {
        rs_unit {
            lappend lines [device $kit M1 n1 VBN VSS VSS nfet_01v8_lvt \
                [dict get $p unit_m1_w] [dict get $p unit_m1_l]]
            lappend lines [device $kit M2 n2 VBC n1 VSS nfet_01v8_lvt \
                [dict get $p unit_m2_w] [dict get $p unit_m2_l]]
            lappend lines [device $kit M3 IOUT SEL n2 VSS nfet_01v8_lvt \
                [dict get $p unit_m3_w] [dict get $p unit_m3_l]]
        }
        rs_unit_dummy {
            lappend lines [device $kit M1 n1 VSS VSS VSS nfet_01v8_lvt \
                [dict get $p unit_m1_w] [dict get $p unit_m1_l]]
            lappend lines [device $kit M2 n2 VSS n1 VSS nfet_01v8_lvt \
                [dict get $p unit_m2_w] [dict get $p unit_m2_l]]
            lappend lines [device $kit M3 VSS VSS n2 VSS nfet_01v8_lvt \
                [dict get $p unit_m3_w] [dict get $p unit_m3_l]]
        }
        rs_ref {
            set last [dict get $p ref_last_chain]
            if {$last < 1 || $last != int($last)} {
                ::rsdac::refuse "ref_last_chain must be a whole number of at least 1, not $last"
            }
            lappend lines [device $kit MC VBN VBC top VSS nfet_01v8_lvt \
                [dict get $p ref_cascode_w] [dict get $p ref_cascode_l]]
            foreach chain {a b c d} length [list 4 4 4 [expr {int($last)}]] {
                set upper top
                for {set level 1} {$level <= $length} {incr level} {
                    set lower [expr {$level == $length ? "VSS" : "${chain}$level"}]
                    lappend lines [device $kit M${chain}$level $upper VBN $lower VSS \
                        nfet_01v8_lvt [dict get $p ref_m1_w] [dict get $p ref_m1_l]]
                    set upper $lower
                }
            }
        }
        rs_vbc {
            set count [dict get $p vbc_copy_count]
            if {$count < 1 || $count != int($count)} {
                ::rsdac::refuse "vbc_copy_count must be a whole number of at least 1, not $count"
            }
            for {set i 1} {$i <= $count} {incr i} {
                lappend lines [device $kit MN$i pd VBN VSS VSS nfet_01v8_lvt \
                    [dict get $p unit_m1_w] [dict get $p unit_m1_l]]
            }
            lappend lines [device $kit MP1 pd pd VDD VDD pfet_01v8 \
                [dict get $p vbc_pfet_w] [dict get $p vbc_pfet_l]]
            lappend lines [device $kit MP2 VBC pd VDD VDD pfet_01v8 \
                [dict get $p vbc_pfet_w] [dict get $p vbc_pfet_l]]
            lappend lines [device $kit MD VBC VBC VSS VSS nfet_01v8 \
                [dict get $p vbc_diode_w] [dict get $p vbc_diode_l]]
        }
        rs_idac8 {
            set lines [block_instances $p]
        }
        default {
            ports $cell
        }
    }
    return $lines
}

# Write one cell's subcircuit
proc ::rsdac::netlist::subcircuit {cell params} {
    variable kits
    set kit [dict get $params kit]
    if {![dict exists $kits $kit]} {
        ::rsdac::refuse "kit '$kit' is not known; rsdac knows [join [dict keys $kits] {, }]"
    }
    set text "* $cell\n"
    append text "* Written by rsdac netlist from rsdac/rs_idac8_params.tcl; do not edit.\n"
    append text ".subckt $cell [join [ports $cell]]\n"
    append text [join [devices $cell $params] \n]\n
    append text ".ends $cell\n"
    return $text
}

# Write every cell into a folder
proc ::rsdac::netlist::write {folder params {chosen {}}} {
    if {$chosen eq ""} {
        set chosen [cells]
    }

    # Build all texts before writing, so a refusal writes nothing
    set texts {}
    foreach cell $chosen {
        dict set texts $cell [subcircuit $cell $params]
    }
    file mkdir $folder
    foreach cell $chosen {
        set fh [open [file join $folder $cell.spice] w]
        puts -nonewline $fh [dict get $texts $cell]
        close $fh
    }
    return [lmap cell $chosen {file join $folder $cell.spice}]
}
