# rs_idac8_coded model against its levels and the transistor level

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rsdac

# Run the checks
# Without a run's folder the model is held to its own parameters at every
# code; with one, to the transistor-level operating points of the run's
# sample as well.
set failed [catch {
    set opts [::rsdac::options $argv {model osdi} {run {} settings {} folder build/models/check} {
        model    "the Verilog-A model"
        osdi     "the model compiled by OpenVAF"
        run      "the folder of the lin run that the model came from"
        settings "the folder of the run's .spiceinit; signoff's spice folder when not given"
        folder   "the folder of the model's decks"
    }]
    set model [::rsdac::veriloga::read_model [dict get $opts model]]
    set osdi [dict get $opts osdi]
    if {![file isfile $osdi]} {
        ::rsdac::refuse "no compiled model $osdi"
    }
    set folder [file normalize [dict get $opts folder]]

    # Hold every code at 0.6 V to its level
    set levels [dict get $model level]
    set points {}
    for {set code 0} {$code < [llength $levels]} {incr code} {
        lappend points [list $code 0.6]
    }
    puts "veriloga_check: running the model at [llength $points] codes at 0.6 V"
    set currents [::rsdac::veriloga::run_model $osdi $points $folder]
    set worst 0.0
    foreach point $points level $levels {
        set current [dict get $currents [::rsdac::veriloga::point_name $point]]
        set worst [expr {max($worst, abs($current - $level) / max(abs($level), 1e-15))}]
    }
    if {$worst > 1e-9} {
        ::rsdac::refuse [format "the model's current at 0.6 V is up to %.3g of its level away" $worst]
    }
    puts [format "veriloga_check: every code gives its level, largest relative difference %.2g" $worst]

    # Hold the inputs' threshold at half of VDD
    # Code 255 with every input 10 mV above half of 1.2 V must give full
    # scale, and 10 mV below it code 0's level.
    foreach high {0.61 0.59} expected [list [lindex $levels 255] [lindex $levels 0]] {
        set current [dict get [::rsdac::veriloga::run_model $osdi {{255 0.6}} $folder $high] c255_v6000]
        if {abs($current - $expected) > 1e-9 * abs($expected)} {
            ::rsdac::refuse "with the inputs at $high V and VDD at 1.2 V the model sinks $current A,                not $expected A"
        }
    }
    puts "veriloga_check: the inputs switch between 0.59 V and 0.61 V with VDD at 1.2 V"

    # Compare the model with the run's sample
    if {[dict exists $opts run]} {
        set run_folder [file normalize [dict get $opts run]]
        set run [::rsdac::veriloga::read_run $run_folder]
        if {[dict get $run digest] ne [dict get $model digest]} {
            ::rsdac::refuse "the model names table MD5 [dict get $model digest], the run's table is\
                [dict get $run digest]"
        }
        set lsb [::rsdac::veriloga::lsb [dict get $run levels]]
        set points [::rsdac::veriloga::check_points]
        set patterns {}
        foreach point $points {
            lassign $point code voltage
            lappend patterns [::rsdac::veriloga::point_name $point] \
                [list [lindex [dict get $run numbers] $code] $voltage]
        }
        puts "veriloga_check: running [llength $points] transistor-level operating points in $run_folder"
        set settings [expr {[dict exists $opts settings] ? [file normalize [dict get $opts settings]] : ""}]
        set transistor [::rsdac::lin::operating_points $run_folder veriloga_check \
            [::rsdac::lin::run_header $run_folder] $patterns $settings]
        set model_currents [::rsdac::veriloga::run_model $osdi $points $folder]
        lassign [::rsdac::veriloga::compare $points $transistor $model_currents $lsb] rows worst where

        # Print the comparison
        puts [format "veriloga_check: end-point LSB %.6e A" $lsb]
        puts "veriloga_check: code  IOUT (V)  transistor (A)  model (A)  difference (LSB)"
        foreach row $rows {
            lassign $row code voltage expected given difference
            puts [format "veriloga_check: %4d  %8.4f  %.6e  %.6e  %+.4f" $code $voltage $expected \
                $given $difference]
        }
        ::rsdac::veriloga::judge $worst $where
        lassign $where code voltage
        puts [format "veriloga_check: largest difference %.4f LSB at code %d, %g V, within %g LSB" \
            $worst $code $voltage $::rsdac::veriloga::limit]
    }
} message]
if {$failed} {
    puts stderr "veriloga_check: $message"
    exit 1
}
