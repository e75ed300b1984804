# Symbol and testbench check tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set symbol [file join $root xschem rs_idac8.sym]
set netlist [file join $root build netlist rs_idac8.spice]

# Catch a refusal's message
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list ok $message]
}

# Write a variant of the committed symbol
# Each edit maps a whole line of the symbol to its replacement, or to "" to
# drop the line.
proc symbol_variant {name edits} {
    set fh [open $::symbol r]
    set lines [split [read $fh] \n]
    close $fh
    set result {}
    foreach line $lines {
        if {[dict exists $edits $line]} {
            set line [dict get $edits $line]
            if {$line eq ""} {
                continue
            }
        }
        lappend result $line
    }
    set path [scratch_file $name.sym [join $result \n]]
    return $path
}

# Give the pin line of a pin of the committed symbol
proc pin_line {name} {
    set fh [open $::symbol r]
    set text [read $fh]
    close $fh
    set pattern "^B 5 \[^\\n\]*\\\{name=[string map {[ \\[ ] \\]} $name] \[^\\n\]*\$"
    if {![regexp -line $pattern $text line]} {
        error "the symbol has no pin line for $name"
    }
    return $line
}

# Check a symbol against the block's .subckt, as the command does
proc check_symbol {path} {
    refusal {::rsdac::views::compare_pins [::rsdac::views::symbol_pins $path] \
        [::rsdac::views::subckt_pins $::netlist rs_idac8]}
}

test symbol-1 {the committed symbol has the .subckt's pins in its order} -body {
    puts "views.test: checking $symbol against $netlist"
    list [check_symbol $symbol] [llength [::rsdac::views::symbol_pins $symbol]]
} -result {{ok {}} 19}

test symbol-2 {a symbol with two pins swapped fails and names them} -body {
    set path [symbol_variant swapped [dict create \
        [pin_line {SEL[4]}] [pin_line {SEL[3]}] [pin_line {SEL[3]}] [pin_line {SEL[4]}]]]
    check_symbol $path
} -result {{RSDAC REFUSED} {the symbol has pin SEL[3] at place 15, where the .subckt has SEL[4]}}

test symbol-3 {a symbol with a pin missing fails and names it} -body {
    check_symbol [symbol_variant missing [dict create [pin_line {SEL[7]}] ""]]
} -result {{RSDAC REFUSED} {the symbol has no pin SEL[7], which the .subckt has}}

test symbol-4 {a symbol with an extra pin fails and names it} -body {
    set last [pin_line {SEL[0]}]
    check_symbol [symbol_variant extra [dict create $last \
        "$last\nB 5 -142.5 187.5 -137.5 192.5 {name=TRIM dir=in}"]]
} -result {{RSDAC REFUSED} {the symbol's pin TRIM is not in the .subckt}}

test symbol-5 {a garbled pin line fails and names its pin} -body {
    set line [pin_line IOUT]
    lassign [check_symbol [symbol_variant garbled [dict create $line [string range $line 0 end-8]]]] \
        code message
    list $code [string match "symbol *garbled.sym line *: pin IOUT is garbled: *" $message]
} -result {{RSDAC REFUSED} 1}

test symbol-6 {a pin named twice fails and names it} -body {
    check_symbol [symbol_variant twice [dict create [pin_line {SEL[9]}] \
        [string map {SEL[9] SEL[8]} [pin_line {SEL[9]}]]]]
} -result {{RSDAC REFUSED} {the symbol names pin SEL[8] twice}}

test symbol-7 {a pin line with a word for a coordinate fails and names its pin} -body {
    set line [pin_line VSS]
    lassign [check_symbol [symbol_variant coordinate [dict create $line \
        [regsub {^B 5 \S+} $line {B 5 left}]]]] code message
    list $code [string match "*pin VSS has 'left' for a coordinate" $message]
} -result {{RSDAC REFUSED} 1}

test symbol-8 {a file that is no xschem symbol, a missing file and one without pins fail} -body {
    set text [scratch_file plain.sym "B 5 0 0 5 5 {name=VDD dir=inout}\n"]
    set empty [scratch_file empty.sym "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n"]
    list [lindex [check_symbol $text] 1] [lindex [check_symbol [fresh none.sym]] 0] \
        [lindex [check_symbol $empty] 1]
} -match glob -result {{symbol *plain.sym does not begin as an xschem file} {RSDAC REFUSED} {symbol *empty.sym has no pin}}

# IREF is the third pin of the committed symbol
test symbol-9 {a pin line without a name is named by its place among the pins} -body {
    set line [pin_line IREF]
    set path [symbol_variant unnamed [dict create $line [string map {{name=IREF } {}} $line]]]
    refusal {::rsdac::views::symbol_pins $path}
} -match glob -result {{RSDAC REFUSED} {symbol *unnamed.sym line *: pin 3 has no name}}

test subckt-1 {the .subckt line is read across continuation lines up to its parameters} -body {
    set path [scratch_file cont.spice "* cell\n.subckt cell A B\n+ C D w=1\nX1 A B C D other\n.ends\n"]
    ::rsdac::views::subckt_pins $path cell
} -result {A B C D}

test subckt-2 {a netlist without the cell's .subckt is refused} -body {
    set path [scratch_file other.spice ".subckt other A B\n.ends\n"]
    refusal {::rsdac::views::subckt_pins $path rs_idac8}
} -match glob -result {{RSDAC REFUSED} {netlist *other.spice has no .subckt rs_idac8}}

test command-1 {the command passes the committed symbol and fails a swapped one} -body {
    set path [symbol_variant swapped_command [dict create \
        [pin_line VDD] [pin_line VSS] [pin_line VSS] [pin_line VDD]]]
    lassign [run symbol-check] good
    lassign [run symbol-check -symbol $path] bad output
    list $good $bad [string match "*pin VSS at place 1, where the .subckt has VDD*" $output]
} -result {0 1 1}

test printed-1 {a figure is read once from a log} -body {
    set path [scratch_file good.log "Note: x\nifs_ua = 2.5698387586e+01\nitotal_ua = 2.7e+01\n"]
    ::rsdac::views::printed $path ifs_ua
} -result 25.698387586

test printed-2 {a missing log, a missing figure, a figure twice and a garbled one are refused} -body {
    set twice [scratch_file twice.log "ifs_ua = 25.7\nifs_ua = 25.8\n"]
    set garbled [scratch_file garbled.log "ifs_ua = nan\n"]
    set none [scratch_file none.log "itotal_ua = 27.3\n"]
    lmap path [list [fresh missing.log] $none $twice $garbled] {
        lindex [refusal {::rsdac::views::printed $path ifs_ua}] 1
    }
} -match glob -result {{log *missing.log is missing or unreadable} {log *none.log prints no ifs_ua} {log *twice.log prints ifs_ua 2 times} {log *garbled.log gives ifs_ua as 'nan', which is no finite number}}

test full-scale-1 {full scale just inside 0.01 % passes in both orders} -body {
    list [format %.6f [expr {[::rsdac::views::compare_full_scale 25.002474 25.0] * 100}]] \
        [format %.6f [expr {[::rsdac::views::compare_full_scale 24.997526 25.0] * 100}]]
} -result {0.009896 -0.009896}

test full-scale-2 {full scale just past 0.01 % fails in both orders} -body {
    list [lindex [refusal {::rsdac::views::compare_full_scale 25.002526 25.0}] 1] \
        [lindex [refusal {::rsdac::views::compare_full_scale 24.997474 25.0}] 1]
} -result {{the testbench's full scale 25.002526 uA differs from the dc bench's 25.000000 uA by +0.0101 %, past 0.01 %} {the testbench's full scale 24.997474 uA differs from the dc bench's 25.000000 uA by -0.0101 %, past 0.01 %}}

test full-scale-3 {a reference full scale of zero is refused} -body {
    lindex [refusal {::rsdac::views::compare_full_scale 25.0 0.0}] 1
} -result {the dc bench's full scale is 0.0 uA, not above zero}

test bench-1 {a testbench netlist with the block on 19 nodes passes} -body {
    set path [scratch_file bench.spice "** sch\nVdd vdd GND 1.2\nxdut vdd vss iref iout\
        [string repeat {sel } 15]rs_idac8\n.end\n"]
    refusal {::rsdac::views::check_bench_netlist $path rs_idac8 19}
} -result {ok {}}

test bench-2 {a missing symbol, a missing instance and a short instance are refused} -body {
    set missing [scratch_file missing.spice "*  xdut -  rs_idac8  IS MISSING !!!!\n.end\n"]
    set none [scratch_file none.spice "Vdd vdd GND 1.2\n.end\n"]
    set short [scratch_file short.spice "xdut vdd vss iref iout sel rs_idac8\n.end\n"]
    lmap path [list $missing $none $short] {
        lindex [refusal {::rsdac::views::check_bench_netlist $path rs_idac8 19}] 1
    }
} -match glob -result {{testbench netlist *missing.spice: xschem found no symbol: *} {testbench netlist *none.spice has 0 instances of rs_idac8, not 1} {testbench netlist *short.spice joins rs_idac8 at 5 nodes, not 19}}

test bench-3 {the check script fails on a reference folder without a dc run} -body {
    set netlist_path [scratch_file script.spice "xdut vdd vss iref iout [string repeat {sel } 15]rs_idac8\n"]
    set log [scratch_file script.log "ifs_ua = 25.7\n"]
    set folder [fresh no_dc]
    file mkdir $folder
    set failed [catch {exec tclsh [file join $root benches xschem_check.tcl] $netlist_path $log \
        $folder 2>@1} output]
    list $failed [string match "*no_dc holds 0 dc run logs, not 1*" $output]
} -result {1 1}

cleanupTests
