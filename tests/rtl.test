# Code table module tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set module [file join $root rtl rs_code_table.v]
set bench [file join $root tests rtl tb_rs_code_table.v]

# Build the Icarus bench once
set compiled [file join $scratch tb_rs_code_table.vvp]
exec iverilog -g2012 -o $compiled $bench $module

# Run one case of the bench in a folder of its own
# Gives the exit code and the lines that the bench and the module print.
proc bench_case {name} {
    set folder [fresh rtl_$name]
    file mkdir $folder
    set failed [catch {exec sh -c "cd [list $folder] && vvp -n [list $::compiled] +case=$name 2>&1"} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {tb:|rs_code_table:}]
    return [list $failed [join $lines \n]]
}

test rtl-read {every address of a test table reads back} -body {
    bench_case read
} -result {0 {tb: read back 1024 codes with 0 errors}}

test rtl-order {bit k of a word drives SEL[k]} -body {
    bench_case order
} -result {0 {tb: bit order checked with 0 errors}}

test rtl-reload {a LOAD edge re-reads a changed table} -body {
    bench_case reload
} -result {0 {tb: reload checked with 0 errors}}

test rtl-missing {a missing table stops the simulation} -body {
    lassign [bench_case missing] failed lines
    list $failed [string match "*rs_code_table: lin_table.hex leaves word 0 unset*" $lines] \
        [string match "*the module read*" $lines]
} -result {1 1 0}

test rtl-short {a table cut short stops the simulation} -body {
    lassign [bench_case short] failed lines
    list $failed [string match "*rs_code_table: lin_table.hex leaves word 1000 unset*" $lines] \
        [string match "*the module read*" $lines]
} -result {1 1 0}

test rtl-lint {Verilator lints the module clean} -body {
    catch {exec verilator --lint-only -Wall $module 2>@1} output
    regexp {%(Warning|Error)} $output
} -result 0

cleanupTests
