# Netlist writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

test kit-1 {a kit that rsdac does not know is refused by name} -body {
    set out [fresh nokit]
    lassign [run netlist -kit nokit -out $out] code output
    list $code [string match "*kit 'nokit' is not known*" $output] [file exists $out]
} -result {1 1 0}

test params-1 {a missing parameter is refused by name} -body {
    set out [fresh missing]
    lassign [run netlist -params [variant missing {unit_m2_l ""}] -out $out] code output
    list $code [string match "*lacks parameter unit_m2_l*" $output] [file exists $out]
} -result {1 1 0}

test params-2 {a missing parameter file is refused} -body {
    lassign [run netlist -params [fresh absent.tcl] -out [fresh absent]] code output
    list $code [string match "*missing or unreadable*" $output]
} -result {1 1}

test params-3 {a size with a unit suffix is refused} -body {
    lassign [run netlist -params [file join $cases params_unit_suffix.tcl] -out [fresh suffix]] \
        code output
    list $code [string match "*unit_m1_w is not a number*" $output]
} -result {1 1}

test params-4 {a file cut off inside a brace is refused} -body {
    lassign [run netlist -params [file join $cases params_unbalanced.tcl] -out [fresh cut]] \
        code output
    list $code [string match "*params_unbalanced.tcl*" $output]
} -result {1 1}

test params-5 {a parameter file cannot run a command} -body {
    file delete -force [file join $root build params_command_ran]
    lassign [run netlist -params [file join $cases params_command.tcl] -out [fresh command]] \
        code output
    list $code [file exists [file join $root build params_command_ran]]
} -result {1 0}

test params-6 {a parameter set twice is refused} -body {
    set path [variant twice {}]
    set fh [open $path a]
    puts $fh "param unit_m1_l 2.0"
    close $fh
    lassign [run netlist -params $path -out [fresh twice]] code output
    list $code [string match "*unit_m1_l is set twice*" $output]
} -result {1 1}

test rules-1 {M1 just under the kit's smallest width is refused} -body {
    set out [fresh narrow]
    lassign [run netlist -params [variant narrow {unit_m1_w 0.41}] -out $out] code output
    list $code [string match "*M1: W = 0.41 um is below*0.42 um*" $output] [file exists $out]
} -result {1 1 0}

test rules-2 {M1 at the kit's smallest width is written} -body {
    lassign [run netlist -params [variant least_width {unit_m1_w 0.42}] -out [fresh least]] code
    set code
} -result 0

test rules-3 {M3 just under the kit's shortest length is refused} -body {
    lassign [run netlist -params [variant short {unit_m3_l 0.14}] -out [fresh short]] code output
    list $code [string match "*M3: L = 0.14 um is below*0.15 um*" $output]
} -result {1 1}

test rules-4 {a fractional length of the last reference chain is refused} -body {
    lassign [run netlist -params [variant chain {ref_last_chain 4.5}] -out [fresh chain]] \
        code output
    list $code [string match "*ref_last_chain must be a whole number*" $output]
} -result {1 1}

test rules-7 {a reference device just under the shortest length is refused} -body {
    lassign [run netlist -params [variant short_ref {ref_m1_l 0.149}] -out [fresh short_ref]] \
        code output
    list $code [string match "*Ma1: L = 0.149 um is below*" $output]
} -result {1 1}

test rules-5 {a fractional copy count is refused} -body {
    lassign [run netlist -params [variant copies {vbc_copy_count 1.5}] -out [fresh copies]] \
        code output
    list $code [string match "*vbc_copy_count must be a whole number*" $output]
} -result {1 1}

test rules-6 {a refusal in the last cell writes no cell} -body {
    set out [fresh partial]
    lassign [run netlist -params [variant partial {vbc_pfet_l 0.1}] -out $out] code output
    list $code [file exists $out]
} -result {1 0}

test write-1 {the block writes five cells with no m= and ports in order} -body {
    set out [fresh block]
    lassign [run netlist -out $out] code
    set found {}
    foreach cell [::rsdac::netlist::cells] {
        set fh [open [file join $out $cell.spice] r]
        set text [read $fh]
        close $fh
        regexp -line {^\.subckt (\S+) (.*)$} $text -> name ports
        lappend found $name [expr {$ports eq [join [::rsdac::netlist::ports $cell]]}] \
            [regexp {\mm=} $text] [regexp -all -line {^X} $text]
    }
    list $code $found
} -result {0 {rs_unit 1 0 3 rs_unit_dummy 1 0 3 rs_ref 1 0 18 rs_vbc 1 0 6 rs_idac8 1 0 550}}

test write-2 {the unit's sizes follow the parameter file} -body {
    set params [::rsdac::params::read [variant sizes {unit_m1_w 0.84 unit_m1_l 3.2}]]
    set text [::rsdac::netlist::subcircuit rs_unit $params]
    regexp -line {^XM1 n1 VBN VSS VSS \S+ w=0.84 l=3.2$} $text
} -result 1

test write-3 {the reference cascode keeps its own length} -body {
    set params [::rsdac::params::read [variant cascode {unit_m2_l 0.8}]]
    set text [::rsdac::netlist::subcircuit rs_ref $params]
    list [regexp -line {^XMC VBN VBC top VSS \S+ w=\S+ l=0.5$} $text] \
        [regexp {l=0.8} $text]
} -result {1 0}

test write-4 {the reference devices take their own width} -body {
    set params [::rsdac::params::read [variant wide_ref {ref_m1_w 0.84}]]
    set reference [::rsdac::netlist::subcircuit rs_ref $params]
    set unit [::rsdac::netlist::subcircuit rs_unit $params]
    list [regexp -all -line {^XM[a-d][0-9] .* w=0.84 l=1.19$} $reference] \
        [regexp -line {^XM1 n1 VBN VSS VSS \S+ w=0.42 } $unit]
} -result {17 1}

test diode-1 {each SEL line carries a diode in every core row and one at its foot} -body {
    set params [::rsdac::params::read [variant long_foot {antenna_foot_l 4.0}]]
    set text [::rsdac::netlist::subcircuit rs_idac8 $params]
    list [regexp -all -line {^Xantenna_row[0-9]+_3 VSS SEL\[3\] sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8$} $text] \
        [regexp -all -line {^Xantenna_foot_3 VSS SEL\[3\] sky130_fd_pr__diode_pw2nd_05v5 area=1.8 perim=8.9$} $text] \
        [regexp -all -line {^Xantenna_} $text]
} -result {12 1 195}

test diode-2 {a diode just under the kit's smallest width is refused} -body {
    lassign [run netlist -params [variant thin_diode {antenna_row_w 0.445}] -out [fresh thin_diode]] \
        code output
    list $code [string match "*antenna_row1_0: W = 0.445 um is below*0.45 um*" $output]
} -result {1 1}

test command-1 {an unknown option is refused} -body {
    lassign [run netlist -colour red] code output
    list $code [string match "*unknown option '-colour'*" $output]
} -result {1 1}

test command-3 {an option without its value is refused} -body {
    lassign [run netlist -out] code output
    list $code [string match "*option '-out' has no value*" $output]
} -result {1 1}

test command-4 {a missing required option is refused by name} -body {
    lassign [run weights -grouping un] code output
    list $code [string match "*-bits is required*" $output]
} -result {1 1}

test command-2 {an unknown subcommand prints the usage} -body {
    lassign [run layout] code output
    list $code [string match "usage: rsdac*" $output]
} -result {1 1}

cleanupTests
