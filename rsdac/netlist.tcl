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
    variable filter_cells {rs_cap_unit rs_trim_switch rs_phase_switch rs_sclpf_clock rs_sclpf}

    # Group the filter's bank as UN at this width, which its pins follow
    variable bank_bits 6
}

# List a block's cells
proc ::rsdac::netlist::cells {{block rs_idac8}} {
    variable cells
    variable filter_cells
    switch -- $block {
        rs_idac8 {return $cells}
        rs_sclpf {return $filter_cells}
    }
    ::rsdac::refuse "block '$block' is not known; the blocks are rs_idac8, rs_sclpf"
}

# Give a cell's ports in order
proc ::rsdac::netlist::ports {cell} {
    switch -- $cell {
        rs_unit       {return {VBN VBC SEL IOUT VSS}}
        rs_unit_dummy {return {VSS}}
        rs_ref        {return {VBN VBC VSS}}
        rs_vbc        {return {VDD VBN VBC VSS}}
        rs_idac8      {return [concat {VDD VSS IREF IOUT} [select_pins]]}
        rs_cap_unit     {return {TOP BOT}}
        rs_trim_switch  {return {A B EN VDD VSS}}
        rs_phase_switch {return {A B EN VDD VSS}}
        rs_sclpf_clock  {return {CLK PHI1 PHI2 VDD VSS}}
        rs_sclpf        {return [concat {VDD VSS VIN VOUT CLK} [trim_pins]]}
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

# Name the filter's TRIM pins, TRIM[10] first
proc ::rsdac::netlist::trim_pins {} {
    set count [llength [::rsdac::weights::nominal un $::rsdac::netlist::bank_bits]]
    set pins {}
    for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
        lappend pins TRIM\[$bit\]
    }
    return $pins
}

# List the filter's instances
# The bank's components hang on their trim switches from the common plate,
# and the phase switches move the plate between VIN and VOUT. The clock
# generator makes the phases from CLK. Every unit and every unit of C2 is
# its own instance of the unit cell.
proc ::rsdac::netlist::filter_instances {params} {
    set bits [dict get $params bank_bits]
    if {$bits != $::rsdac::netlist::bank_bits} {
        ::rsdac::refuse "bank_bits must be $::rsdac::netlist::bank_bits, the width of the\
            filter's TRIM pins, not $bits"
    }
    set count [dict get $params c2_units]
    if {$count < 1 || $count != int($count)} {
        ::rsdac::refuse "c2_units must be a whole number of at least 1, not $count"
    }
    set lines [list "Xclock CLK phi1 phi2 VDD VSS rs_sclpf_clock" \
        "Xphase1 VIN plate phi1 VDD VSS rs_phase_switch" \
        "Xphase2 plate VOUT phi2 VDD VSS rs_phase_switch"]
    set component 0
    foreach weight [::rsdac::weights::nominal un $bits] {
        lappend lines "Xtrim$component plate bank$component TRIM\[$component\] VDD VSS\
            rs_trim_switch"
        for {set unit 1} {$unit <= $weight} {incr unit} {
            lappend lines "Xbank${component}_$unit bank$component VSS rs_cap_unit"
        }
        incr component
    }
    for {set unit 1} {$unit <= int($count)} {incr unit} {
        lappend lines "Xc2_$unit VOUT VSS rs_cap_unit"
    }
    return $lines
}

# List one switch cell's devices
# A transmission gate with its own inverter for the pfet's gate. The
# diffusions take the kit's schematic length on each side. The gate's nfet
# is the low-threshold device: at ss, -40 C and 1.14 V the standard one
# sits near its threshold at the top of the signal range, and with mismatch
# 5 of 40 samples left the plate unsettled past the superposition row.
proc ::rsdac::netlist::switch_devices {kit params kind} {
    set p $params
    set length [dict get $p junction_length]
    return [list \
        [device $kit MN A EN B VSS nfet_01v8_lvt [dict get $p ${kind}_n_w] \
            [dict get $p ${kind}_n_l] $length] \
        [device $kit MP A ENB B VDD pfet_01v8 [dict get $p ${kind}_p_w] \
            [dict get $p ${kind}_p_l] $length] \
        [device $kit MIN ENB EN VSS VSS nfet_01v8 [dict get $p inverter_n_w] \
            [dict get $p inverter_n_l] $length] \
        [device $kit MIP ENB EN VDD VDD pfet_01v8 [dict get $p inverter_p_w] \
            [dict get $p inverter_p_l] $length]]
}

# List the clock generator's devices
# CLK and its inverse drive two cross-coupled NOR gates. Each gate's output
# runs through the delay stages and two inverters to its phase, which feeds
# the other gate back, so a phase rises only after the other has fallen
# through the whole chain. Odd stages pull down through the long nfet and
# even stages pull up through the long pfet.
proc ::rsdac::netlist::clock_devices {kit params} {
    set p $params
    set stages [dict get $p clock_stages]
    if {$stages < 0 || $stages != int($stages) || int($stages) % 2} {
        ::rsdac::refuse "clock_stages must be an even whole number, not $stages"
    }
    set length [dict get $p junction_length]
    set n [list [dict get $p inverter_n_w] [dict get $p inverter_n_l]]
    set p_short [list [dict get $p inverter_p_w] [dict get $p inverter_p_l]]
    set n_long [list [dict get $p clock_delay_n_w] [dict get $p clock_delay_n_l]]
    set p_long [list [dict get $p clock_delay_p_w] [dict get $p clock_delay_p_l]]

    # Invert CLK
    set lines [list [device $kit MCN clock_bar CLK VSS VSS nfet_01v8 {*}$n $length] \
        [device $kit MCP clock_bar CLK VDD VDD pfet_01v8 {*}$p_short $length]]

    # Draw each phase's gate, chain and drivers
    foreach phase {1 2} input {clock_bar CLK} other {PHI2 PHI1} {
        set gate nor$phase
        lappend lines \
            [device $kit MNA$phase $gate $input VSS VSS nfet_01v8 {*}$n $length] \
            [device $kit MNB$phase $gate $other VSS VSS nfet_01v8 {*}$n $length] \
            [device $kit MPA$phase series$phase $input VDD VDD pfet_01v8 {*}$p_short $length] \
            [device $kit MPB$phase $gate $other series$phase VDD pfet_01v8 {*}$p_short $length]
        set node $gate
        for {set stage 1} {$stage <= int($stages)} {incr stage} {
            set out delay${phase}_$stage
            if {$stage % 2} {
                lappend lines \
                    [device $kit MDN${phase}_$stage $out $node VSS VSS nfet_01v8 {*}$n_long $length] \
                    [device $kit MDP${phase}_$stage $out $node VDD VDD pfet_01v8 {*}$p_short $length]
            } else {
                lappend lines \
                    [device $kit MDN${phase}_$stage $out $node VSS VSS nfet_01v8 {*}$n $length] \
                    [device $kit MDP${phase}_$stage $out $node VDD VDD pfet_01v8 {*}$p_long $length]
            }
            set node $out
        }
        lappend lines \
            [device $kit MEN$phase drive$phase $node VSS VSS nfet_01v8 {*}$n $length] \
            [device $kit MEP$phase drive$phase $node VDD VDD pfet_01v8 {*}$p_short $length] \
            [device $kit MFN$phase PHI$phase drive$phase VSS VSS nfet_01v8 {*}$n $length] \
            [device $kit MFP$phase PHI$phase drive$phase VDD VDD pfet_01v8 {*}$p_short $length]
    }
    return $lines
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
# a size that the models lack. A diffusion length gives the drain and source
# their area and perimeter, which the kit's models need for junctions.
proc ::rsdac::netlist::device {kit name drain gate source bulk kind w l {length {}}} {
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
    set line [format "X%s %s %s %s %s %s w=%s l=%s" $name $drain $gate $source $bulk \
        [dict get $entry model] $w $l]
    if {$length ne ""} {
        set area [format %.6g [expr {$w * $length}]]
        set perimeter [format %.6g [expr {2 * ($w + $length)}]]
        append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    return $line
}

# Build one MIM line
# The top plate is the capm layer and the bottom plate met3.
proc ::rsdac::netlist::capacitor {kit name top bottom kind w l} {
    variable kits
    set entry [dict get $kits $kit $kind]
    foreach {size value} [list W $w L $l] {
        set least [dict get $entry [string tolower $size]min]
        if {$value < $least - 1e-9} {
            ::rsdac::refuse "$name: $size = $value um is below the $kind minimum of $least um"
        }
    }
    return [format "X%s %s %s %s w=%s l=%s" $name $top $bottom [dict get $entry model] $w $l]
}

# Build one diode line from the substrate to a node
# The kit's diode takes its area in um2 and its perimeter in um, under the
# kit's scale of 1u, as signoff's extraction writes them. A plain ngspice
# run of the schematic reads these numbers as they stand, so they carry no
# further scale. Checks the size like a transistor's.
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
        [expr {$w * $l}] [expr {2 * ($w + $l)}]]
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
        rs_cap_unit {
            lappend lines [capacitor $kit C1 TOP BOT cap_mim_m3_1 \
                [dict get $p unit_w] [dict get $p unit_l]]
        }
        rs_trim_switch {
            set lines [switch_devices $kit $p trim]
        }
        rs_phase_switch {
            set lines [switch_devices $kit $p phase]
        }
        rs_sclpf_clock {
            set lines [clock_devices $kit $p]
        }
        rs_sclpf {
            set lines [filter_instances $p]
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
    set source [expr {$cell in [cells rs_sclpf] ? "rs_sclpf_params.tcl" : "rs_idac8_params.tcl"}]
    set text "* $cell\n"
    append text "* Written by rsdac netlist from rsdac/$source; do not edit.\n"
    append text ".subckt $cell [join [ports $cell]]\n"
    append text [join [devices $cell $params] \n]\n
    append text ".ends $cell\n"
    return $text
}

# Write every cell of a block into a folder
proc ::rsdac::netlist::write {folder params {chosen {}} {block rs_idac8}} {
    if {$chosen eq ""} {
        set chosen [cells $block]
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
