# Pelgrom bench runner

namespace eval ::rsdac::pelgrom {
    # Bracket the target unit from the smallest W
    variable sizes {
        {0.42 0.5} {0.42 0.8} {0.42 1.0} {0.42 1.2} {0.42 1.6} {0.42 2.0}
        {0.42 4.0} {0.42 8.0} {0.84 1.0} {0.84 2.0}
    }
    variable temps {-40 27 85}
    variable devices 300
    variable unit_vds 0.15

    # Span the MIM plates from the capm minimum to large plates
    # The kit's MIM mismatch has no temperature term, so one temperature
    # serves, and 2,000 plates a size keep the sampling error near 1.6 %.
    variable mim_sizes {{1 1} {1.5 1.5} {2 2} {3 3} {4 4} {6 6} {8 8} {10 10}}
    variable mim_temps {27}
    variable mim_plates 2000
}

# Give the kit's combined model folder
proc ::rsdac::pelgrom::kit {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        ::rsdac::refuse "PDK_ROOT names no kit folder"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Write the model header of one deck
# Mismatch is switched on at the typical corner, which is the kit's tt_mm.
proc ::rsdac::pelgrom::header {temp seed w l} {
    set kit [kit]
    set lines [list "* Pelgrom run at W $w um, L $l um, $temp C, seed $seed" \
        ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice corners/tt.spice
    } {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=$seed" ".temp $temp" \
        ".param w=$w l=$l vds=$::rsdac::pelgrom::unit_vds" \
        ".include [file join $::rsdac::root benches pelgrom.sp]"
    return [join $lines \n]\n
}

# Write the model header of one MIM deck
# The capacitor models read the corner's MIM parameters and the typical
# rescap file, and the global file holds the MIM mismatch coefficient, which
# needs the fet parameters to load.
proc ::rsdac::pelgrom::mim_header {temp seed w l} {
    set kit [kit]
    set lines [list "* MIM Pelgrom run at W $w um, L $l um, $temp C, seed $seed" \
        ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        rescap/res_typical__cap_typical.spice continuous/models_capacitors.spice
    } {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=$seed" ".temp $temp" ".param w=$w l=$l" \
        ".include [file join $::rsdac::root benches pelgrom_mim.sp]"
    return [join $lines \n]\n
}

# Read one run's log
# Gives the device currents, the gate voltage and gm / Id; a log without
# all three fails, since a run that stopped early must not enter the fit.
proc ::rsdac::pelgrom::parse {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set currents {}
    foreach {- value} [regexp -all -inline -line {^v\.\S+\.vm\d+#branch = (\S+)$} $text] {
        lappend currents $value
    }
    if {![regexp -line {^vg = (\S+)$} $text -> gate]
        || ![regexp -line {^gm_id = (\S+)$} $text -> gm_id]} {
        ::rsdac::refuse "$path has no gate voltage or gm/Id; the run did not finish"
    }
    if {[llength $currents] != $::rsdac::pelgrom::devices} {
        ::rsdac::refuse "$path holds [llength $currents] device currents, not\
            $::rsdac::pelgrom::devices"
    }
    return [list $currents $gate $gm_id]
}

# Read one MIM run's log
# Gives the plate capacitances from the imaginary part of each branch
# current at the bench frequency. A log without the frequency or with a
# plate count other than the bench's fails.
proc ::rsdac::pelgrom::parse_mim {path} {
    if {![file isfile $path]} {
        ::rsdac::refuse "$path is missing; the run did not start"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^frequency = (\S+),} $text -> frequency]
        || ![regexp $::rsdac::files::number $frequency] || $frequency <= 0} {
        ::rsdac::refuse "$path has no ac frequency; the run did not finish"
    }
    set values {}
    foreach {line real imaginary} [regexp -all -inline -line \
            {^v\.\S+\.vm\d+#branch = (\S+),(\S+)$} $text] {
        if {![regexp $::rsdac::files::number $imaginary]} {
            ::rsdac::refuse "$path: '$line' holds no plain number"
        }
        set capacitance [expr {$imaginary / (2 * acos(-1) * $frequency)}]
        if {$capacitance <= 0} {
            ::rsdac::refuse "$path: '$line' gives no positive capacitance"
        }
        lappend values $capacitance
    }
    if {[llength $values] != $::rsdac::pelgrom::mim_plates} {
        ::rsdac::refuse "$path holds [llength $values] plate currents, not\
            $::rsdac::pelgrom::mim_plates"
    }
    return $values
}

# Give the mean and the relative spread of a list
proc ::rsdac::pelgrom::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        ::rsdac::refuse "a spread needs two values or more, not $count"
    }
    lassign [::rsdac::study::moments $values] mean deviation
    return [list $mean [expr {$deviation / $mean}]]
}

# Run decks, a given count at a time
# Each ngspice runs on one thread, and a failed run stops the whole set.
proc ::rsdac::pelgrom::run_all {decks jobs} {
    variable running 0
    variable failed {}
    set queue $decks
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [file rootname $deck].log
            set channel [open |[list ngspice -b -o $log $deck 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::rsdac::pelgrom::finished $channel $deck]
            incr running
            puts "rsdac pelgrom: running [file tail $deck]"
        }
        vwait ::rsdac::pelgrom::running
    }
    if {[llength $failed]} {
        ::rsdac::refuse "ngspice failed on [join $failed {, }]"
    }
}

# Collect one finished run
proc ::rsdac::pelgrom::finished {channel deck} {
    variable running
    variable failed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed [file tail $deck]
    }
    incr running -1
}

# Run the bench over sizes and temperatures
# Seeds run from the base upwards, one a deck, so that a later run with
# another base draws devices that the fit never saw.
proc ::rsdac::pelgrom::study {folder seed jobs sizes temps {device nfet_01v8_lvt}} {
    switch -- $device {
        nfet_01v8_lvt {set prefix pelgrom; set writer header}
        cap_mim_m3_1  {set prefix mim; set writer mim_header}
        default {
            ::rsdac::refuse "device '$device' has no Pelgrom bench; the devices are\
                nfet_01v8_lvt, cap_mim_m3_1"
        }
    }
    file mkdir $folder
    set decks {}
    set points {}
    set index 0
    foreach temp $temps {
        foreach size $sizes {
            lassign $size w l
            set deck [file join $folder [format "%s_%s_%s_%s.sp" $prefix $temp $w $l]]
            set fh [open $deck w]
            puts -nonewline $fh [$writer $temp [expr {$seed + $index}] $w $l]
            close $fh
            lappend decks $deck
            lappend points [list $temp $w $l [expr {$seed + $index}] $deck]
            incr index
        }
    }
    run_all $decks $jobs

    # Reduce each MIM run to one line
    if {$device eq "cap_mim_m3_1"} {
        set lines [list "# Written by rsdac pelgrom -device cap_mim_m3_1 -seed $seed" \
            "# temp_c w_um l_um plates mean_ff sigma_pct seed"]
        foreach point $points {
            lassign $point temp w l point_seed deck
            set values [parse_mim [file rootname $deck].log]
            lassign [spread $values] mean sigma
            lappend lines [format "%s %s %s %d %.5f %.5f %d" $temp $w $l [llength $values] \
                [expr {$mean * 1e15}] [expr {$sigma * 100}] $point_seed]
        }
        return [join $lines \n]\n
    }

    # Reduce each run to one line
    set lines [list "# Written by rsdac pelgrom -seed $seed" \
        "# temp_c w_um l_um devices mean_na sigma_pct gm_id_per_v vg_v seed"]
    foreach point $points {
        lassign $point temp w l point_seed deck
        lassign [parse [file rootname $deck].log] currents gate gm_id
        lassign [spread $currents] mean sigma
        lappend lines [format "%s %s %s %d %.4f %.4f %.3f %.4f %d" $temp $w $l \
            [llength $currents] [expr {$mean * 1e9}] [expr {$sigma * 100}] $gm_id $gate $point_seed]
    }
    return [join $lines \n]\n
}
