# Filter trim bench runner

namespace eval ::rsdac::sclpf {
    # Name the figures that the trim bench must print
    variable figures {
        vin_side_ff c_off_ff c0_ff c1_ff c2_component_ff c3_ff c4_ff c5_ff c6_ff c7_ff c8_ff
        c9_ff c10_ff c2_ff c1_mid_ff c1_full_ff a_mid a_full fc_mid_khz fc_mid_predicted_khz
        fc_mid_err_pct fc_full_khz fc_full_predicted_khz fc_full_err_pct fs_over_fc_mid
        settle_one_pct settle_two_pct switch_kohm_0v1 switch_kohm_0v2 switch_kohm_0v3
        switch_kohm_0v6
    }

    # Bound the prediction's error and the settling of one phase, in percent
    variable predicted_limit_pct 1.0
    variable settle_limit_pct 0.1

    # List the kit's model files, in the order that signoff loads them
    # @ stands for the process corner, @R for the resistor and @C for the
    # capacitor corner's parameter files, and @RC for the rescap pair.
    variable models {
        continuous/parameters_fet_@.spice continuous/parameters_res_@R.spice
        continuous/parameters_cap_@C.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/@.spice
        corners/@/specialized_cells.spice rescap/@RC.spice rescap/@RC__lin.spice
    }

    # Give each corner of the specification its files and supply
    variable corners {
        tt {res nom cap nom rescap res_typical__cap_typical vdd 1.2}
        ss {res high cap high rescap res_high__cap_high vdd 1.14}
        ff {res low cap low rescap res_low__cap_low vdd 1.26}
    }

    # Set ngspice up as signoff's runs are
    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa"
    }
}

# Write the deck of one run
# The bench's own title gives way to the run's, and the filter's schematic
# cells come in ahead of the bench, as signoff places them.
proc ::rsdac::sclpf::deck {bench netlists corner temp} {
    variable models
    variable corners
    set kit [::rsdac::pelgrom::kit]
    if {![dict exists $corners $corner]} {
        ::rsdac::refuse "corner '$corner' is not known; the corners are\
            [join [dict keys $corners] {, }]"
    }
    if {![string is double -strict $temp]} {
        ::rsdac::refuse "-temp must be a number, not '$temp'"
    }
    if {![file isfile $bench]} {
        ::rsdac::refuse "bench $bench is missing"
    }
    set entry [dict get $corners $corner]
    set vdd [dict get $entry vdd]
    set lines [list "* trim run at $corner, $vdd V, $temp C" ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file $models {
        set file [string map [list @RC [dict get $entry rescap] @R [dict get $entry res] \
            @C [dict get $entry cap] @ $corner] $file]
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    foreach cell [::rsdac::netlist::cells rs_sclpf] {
        set path [file normalize [file join $netlists $cell.spice]]
        if {![file isfile $path]} {
            ::rsdac::refuse "netlist $path is missing; run make netlist first"
        }
        lappend lines ".include $path"
    }
    set fh [open $bench r]
    set text [read $fh]
    close $fh
    return [join $lines \n]\n[join [lrange [split $text \n] 1 end] \n]
}

# Run the deck in its folder
# ngspice reads the start-up file that is written beside the deck, and a
# run that stops with an error fails.
proc ::rsdac::sclpf::run {folder text} {
    variable startup
    file mkdir $folder
    ::rsdac::study::write_file [file join $folder run.sp] $text
    ::rsdac::study::write_file [file join $folder .spiceinit] [join $startup \n]\n
    set log [file join $folder run.log]
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set failed [catch {exec ngspice -b -o $log [file join $folder run.sp] 2>@1} message]
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$failed} {
        ::rsdac::refuse "ngspice failed on [file join $folder run.sp]: $message"
    }
    return $log
}

# Read the printed figures of a run's log
# Every figure of the bench must be printed once as a plain number, and a
# log with an error line, or a measure that failed, is refused whole.
proc ::rsdac::sclpf::read_figures {path} {
    variable figures
    if {![file isfile $path]} {
        ::rsdac::refuse "log $path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|^error:|simulation\(s\) aborted|failed!$} $line]} {
            ::rsdac::refuse "$path: the run reports '[string trim $line]'"
        }
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $result $name]} {
            ::rsdac::refuse "$path prints $name twice"
        }
        if {![regexp $::rsdac::files::number $value]} {
            ::rsdac::refuse "$path: $name = '$value' is not a plain number"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            ::rsdac::refuse "$path lacks $name; the run did not finish"
        }
    }
    return $result
}

# Judge a run's figures
# Each code's predicted corner must lie within the limit of the measured
# one, on either side, and each phase must settle within its limit. Gives
# the worst prediction error.
proc ::rsdac::sclpf::judge {result} {
    variable predicted_limit_pct
    variable settle_limit_pct
    set worst 0.0
    foreach code {mid full} {
        set error [dict get $result fc_${code}_err_pct]
        if {abs($error) > $predicted_limit_pct} {
            ::rsdac::refuse [format "the corner at the %s code is predicted %+.3f %% from the\
                transient, outside %s %%" $code $error $predicted_limit_pct]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    foreach phase {one two} {
        set settle [dict get $result settle_${phase}_pct]
        if {$settle < 0 || $settle > $settle_limit_pct} {
            ::rsdac::refuse [format "phase %s settles to %.4g %% of its step, not within %s %%" \
                $phase $settle $settle_limit_pct]
        }
    }
    return $worst
}
