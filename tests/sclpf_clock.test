# Filter clock generator tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set clock_params [file join $root rsdac rs_sclpf_params.tcl]

# Write a variant of the filter's parameter file
# Each edit is a parameter name and its new value, or "" to drop the line.
proc clock_variant {name edits} {
    set fh [open $::clock_params r]
    set text [read $fh]
    close $fh
    foreach {param value} $edits {
        set pattern "(?n)^param $param \[^\n\]*\n"
        if {![regexp $pattern $text]} {
            error "the filter file has no parameter $param"
        }
        set line [expr {$value eq "" ? "" : "param $param $value\n"}]
        regsub $pattern $text $line text
    }
    return [scratch_file $name.tcl $text]
}

# Write the filter's cells and read them into a dict of cell to text
proc clock_cells {name {params {}}} {
    set out [fresh $name]
    set arguments [list netlist -block rs_sclpf -out $out]
    if {$params ne ""} {
        lappend arguments -params $params
    }
    lassign [run {*}$arguments] code output
    if {$code != 0} {
        error "rsdac netlist failed: $output"
    }
    set result {}
    foreach cell [::rsdac::netlist::cells rs_sclpf] {
        set fh [open [file join $out $cell.spice] r]
        dict set result $cell [read $fh]
        close $fh
    }
    return $result
}

# Count the kit devices of a cell with every instance flattened
proc clock_flat {texts cell} {
    set count 0
    foreach line [split [dict get $texts $cell] \n] {
        if {![regexp {^X\S+ } $line]} {
            continue
        }
        set master [lindex $line end]
        if {[dict exists $texts $master]} {
            incr count [clock_flat $texts $master]
        } elseif {[regexp {sky130_fd_pr__\S+} $line]} {
            incr count
        }
    }
    return $count
}

# Give the gate lengths of a cell's devices, by device name
proc clock_lengths {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) .* l=(\S+)} $line -> name length]} {
            dict set result $name $length
        }
    }
    return $result
}

# The generator holds a CLK inverter, two NOR gates of four devices, two
# delay stages of two and two driving inverters in each phase: 26 fets. The
# filter's 331 MIMs and 52 switch fets come on top.
test clock-1 {the clock generator holds 26 fets and the filter 409 kit devices} -body {
    puts "clock-1: writing the filter's netlist"
    set texts [clock_cells clock_count]
    list [clock_flat $texts rs_sclpf_clock] [clock_flat $texts rs_sclpf] \
        [regexp -all -line {^X} [dict get $texts rs_sclpf]]
} -result {26 409 345}

test clock-2 {no ideal element and no m= stands in the clock generator} -body {
    set found {}
    foreach line [split [dict get [clock_cells clock_ideal] rs_sclpf_clock] \n] {
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        if {![regexp {^X\S+ (\S+ ){4}sky130_fd_pr__[np]fet_01v8 w=} $line] || [regexp {\mm=} $line]} {
            lappend found $line
        }
    }
    set found
} -result {}

test clock-3 {the filter takes CLK in place of the phases} -body {
    set texts [clock_cells clock_ports]
    regexp -line {^\.subckt rs_sclpf (.*)$} [dict get $texts rs_sclpf] -> filter_ports
    regexp -line {^\.subckt rs_sclpf_clock (.*)$} [dict get $texts rs_sclpf_clock] -> clock_ports
    list $filter_ports $clock_ports
} -result {{VDD VSS VIN VOUT CLK TRIM[10] TRIM[9] TRIM[8] TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]} {CLK PHI1 PHI2 VDD VSS}}

test clock-4 {the generator's phases drive the phase switches} -body {
    set text [dict get [clock_cells clock_phases] rs_sclpf]
    list [regexp -all -line {^Xclock CLK phi1 phi2 VDD VSS rs_sclpf_clock$} $text] \
        [regexp -all -line {^Xphase1 VIN plate phi1 VDD VSS rs_phase_switch$} $text] \
        [regexp -all -line {^Xphase2 plate VOUT phi2 VDD VSS rs_phase_switch$} $text] \
        [regexp -all {PHI} $text]
} -result {1 1 1 0}

# Each phase's NOR gate takes the other phase, and the chain of the first
# phase runs nor1, delay1_1, delay1_2, drive1 and PHI1.
test clock-5 {each phase's chain runs from its gate to the other gate} -body {
    set text [dict get [clock_cells clock_chain] rs_sclpf_clock]
    set found {}
    foreach pattern {
        {^XMNB1 nor1 PHI2 VSS VSS }
        {^XMNB2 nor2 PHI1 VSS VSS }
        {^XMDN1_1 delay1_1 nor1 VSS VSS }
        {^XMDP1_2 delay1_2 delay1_1 VDD VDD }
        {^XMEN1 drive1 delay1_2 VSS VSS }
        {^XMFN1 PHI1 drive1 VSS VSS }
        {^XMFP2 PHI2 drive2 VDD VDD }
    } {
        lappend found [regexp -all -line $pattern $text]
    }
    set found
} -result {1 1 1 1 1 1 1}

test clock-6 {only the delay stages take the long gates, the nfet in odd and the pfet in even stages} -body {
    set long {}
    dict for {name length} [clock_lengths [dict get [clock_cells clock_long] rs_sclpf_clock]] {
        if {$length > 0.15} {
            lappend long $name
        }
    }
    lsort $long
} -result {MDN1_1 MDN2_1 MDP1_2 MDP2_2}

test clock-7 {four delay stages add eight fets, two more long gates in each chain} -body {
    set texts [clock_cells clock_four [clock_variant four {clock_stages 4}]]
    set lengths [clock_lengths [dict get $texts rs_sclpf_clock]]
    list [clock_flat $texts rs_sclpf_clock] [dict get $lengths MDN1_3] [dict get $lengths MDP1_4] \
        [dict get $lengths MDP1_3] [regexp -line {^XMEN1 drive1 delay1_4 } [dict get $texts rs_sclpf_clock]]
} -result {34 6.0 6.0 0.15 1}

test clock-8 {without delay stages each gate drives its phase's inverters directly} -body {
    set texts [clock_cells clock_none [clock_variant none {clock_stages 0}]]
    list [clock_flat $texts rs_sclpf_clock] \
        [regexp -line {^XMEN1 drive1 nor1 } [dict get $texts rs_sclpf_clock]]
} -result {18 1}

test clock-rules-1 {an odd count of delay stages is refused} -body {
    lassign [run netlist -block rs_sclpf -params [clock_variant odd {clock_stages 3}] \
        -out [fresh clock_odd]] code output
    list $code [string match "*clock_stages must be an even whole number, not 3*" $output]
} -result {1 1}

test clock-rules-2 {a delay gate just under the kit's least length is refused} -body {
    lassign [run netlist -block rs_sclpf -params [clock_variant short {clock_delay_n_l 0.14}] \
        -out [fresh clock_short]] code output
    list $code [string match "*MDN1_1: L = 0.14 um is below the nfet_01v8 minimum of 0.15 um*" $output]
} -result {1 1}

test clock-rules-3 {a missing clock parameter is refused by name} -body {
    lassign [run netlist -block rs_sclpf -params [clock_variant missing {clock_delay_p_l ""}] \
        -out [fresh clock_missing]] code output
    list $code [string match "*lacks parameter clock_delay_p_l*" $output]
} -result {1 1}

# Read a bench's filter instance and its sources
proc clock_bench {name} {
    set fh [open [file join $::root benches $name] r]
    set text [read $fh]
    close $fh
    return $text
}

foreach bench {trim.sp trim_corner.sp} {
    test clock-bench-$bench "$bench drives CLK and no phase" -body {
        set text [clock_bench $bench]
        list [regexp -line {^Xdut vdd vss vin vout clk trim10 .* rs_sclpf$} $text] \
            [regexp -all -line {^[VBE]\S* phi} $text]
    } -result {1 0}
}

test clock-bench-gap {the sign-off trim bench prints the shortest gap in ns} -body {
    set text [clock_bench trim.sp]
    list [regexp -all -line {^print gap_ns$} $text] \
        [regexp -all -line {^meas tran gap_\w+ trig v\(xdut\.phi[12]\) val=0\.6 } $text] \
        [regexp -line {^let gap_ns = vecmin\(gaps\) \* 1e9$} $text]
} -result {1 6 1}

cleanupTests
