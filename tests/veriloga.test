# Verilog-A model writer tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set off 2.5e-10

# Catch a refusal's message
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return [list ok $message]
}

# Read a text file
proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Write a text file
proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Calibrate the committed sample in a run's folder
# Phase 1's states come from the sample's currents over state 0, and
# lin-calibrate's own step writes the components, the table and the stamp.
proc calibrated_folder {name} {
    set folder [fresh $name]
    file mkdir $folder
    set components [::rsdac::files::components [file join $::cases calibration_un8_seed1.txt]]
    set lines [list "0 [format %.12g $::off]"]
    set state 1
    foreach current [dict get $components values] {
        lappend lines "$state [format %.12g [expr {$::off + $current}]]"
        incr state
    }
    spill [file join $folder lin_states.txt] [join $lines \n]\n
    ::rsdac::lin::calibrate_run [file join $folder lin_states.txt] $folder dnl
    return $folder
}

# Write a table and a stamp that matches it
# The stamp keeps every line of the run's own but the digest and the
# resolution, when one is given.
proc restamp {folder numbers {resolution {}}} {
    set lines [lmap number $numbers {format %04x $number}]
    while {[llength $lines] < $::rsdac::calibrate::rom_words} {
        lappend lines 0000
    }
    set rom [join $lines \n]\n
    spill [file join $folder lin_table.hex] $rom
    set stamp [slurp [file join $folder lin_table.stamp]]
    regsub -line {^table_md5 \S+$} $stamp "table_md5 [string tolower [md5::md5 -hex $rom]]" stamp
    if {$resolution ne ""} {
        regsub -line {^resolution \S+$} $stamp "resolution $resolution" stamp
    }
    spill [file join $folder lin_table.stamp] $stamp
}

# Give the table of a run's folder
proc table_of {folder} {
    lindex [::rsdac::lin::read_table [file join $folder lin_table.hex]] 0
}

# Write an output sweep on the model's grid
# Full scale falls off near 0 V and rises a little with the output, so the
# shape is 1 at 0.6 V after scaling.
proc sweep_file {name {edit {}}} {
    set lines {}
    foreach voltage [::rsdac::veriloga::sweep_voltages] {
        set current [expr {25.5e-6 * (1 - exp(-$voltage / 0.05)) * (1 + 0.001 * ($voltage - 0.6))}]
        lappend lines [format "%.10e %.10e" $voltage $current]
    }
    if {$edit ne ""} {
        set lines [apply [list lines $edit] $lines]
    }
    return [scratch_file $name [join $lines \n]\n]
}

# Write a model of a run's folder with a given sweep
proc write_model {folder name {sweep {}}} {
    if {$sweep eq ""} {
        set sweep [sweep_file $name.sweep]
    }
    set out [fresh $name.va]
    lassign [run veriloga -run $folder -sweep $sweep -out $out] code output
    return [list $code $output $out]
}

test veriloga-1 {a calibrated run gives a model of 256 levels that names its run} -body {
    set folder [calibrated_folder model_run]
    lassign [write_model $folder model] code output out
    set text [slurp $out]
    set model [::rsdac::veriloga::read_model $out]
    set digest [lindex [regexp -inline -line {^table_md5 (\S+)$} \
        [slurp [file join $folder lin_table.stamp]]] 1]
    set run [::rsdac::veriloga::read_run $folder]
    list $code [llength [dict get $model level]] [llength [dict get $model shape]] \
        [expr {[dict get $model digest] eq $digest}] \
        [string match "*Written by rsdac veriloga from the lin run *model_run*" $text] \
        [format %.6e [lindex [dict get $model level] 0]] \
        [expr {abs([lindex [dict get $model level] 255] - [lindex [dict get $run levels] 255]) < 1e-15}] \
        [lindex [dict get $model shape] 24]
} -result {0 256 49 1 1 2.500000e-10 1 1.0000000000}

test veriloga-2 {a level is state 0 and its assembly's components} -body {
    set folder [calibrated_folder sum_run]
    set run [::rsdac::veriloga::read_run $folder]
    set currents [dict get [::rsdac::files::components [file join $folder lin_components.txt]] values]
    set number [lindex [table_of $folder] 128]
    set sum $::off
    for {set k 0} {$k < 15} {incr k} {
        if {($number >> $k) & 1} {
            set sum [expr {$sum + [lindex $currents $k]}]
        }
    }
    expr {abs([lindex [dict get $run levels] 128] - $sum) < 1e-18}
} -result 1

test veriloga-3 {a run without its component file is refused and writes nothing} -body {
    set folder [calibrated_folder no_components]
    file delete [file join $folder lin_components.txt]
    lassign [write_model $folder no_components] code output out
    list $code [string match "*components file *lin_components.txt is missing or unreadable*" $output] \
        [file exists $out]
} -result {1 1 0}

test veriloga-4 {a garbled component file is refused} -body {
    set folder [calibrated_folder garbled_components]
    set path [file join $folder lin_components.txt]
    spill $path [string map {"\ngrouping un\n" "\ngrouping un\nhundred\n"} [slurp $path]]
    lassign [write_model $folder garbled_components] code output
    list $code [string match "*'hundred' is not a finite number*" $output]
} -result {1 1}

test veriloga-5 {a component file that differs from the run's states is refused} -body {
    set folder [calibrated_folder other_components]
    set path [file join $folder lin_components.txt]
    set lines [split [slurp $path] \n]
    lset lines 3 [format %.10g [expr {[lindex $lines 3] * 1.01}]]
    spill $path [join $lines \n]
    lassign [write_model $folder other_components] code output
    list $code [string match "*gives component 0 as * A, but the run's states give * A*" $output]
} -result {1 1}

test veriloga-6 {a table whose stamp does not match is refused} -body {
    set folder [calibrated_folder stale_table]
    set path [file join $folder lin_table.hex]
    set lines [split [slurp $path] \n]
    lset lines 100 [lindex $lines 101]
    spill $path [join $lines \n]
    lassign [write_model $folder stale_table] code output
    list $code [string match "*differs from its stamp's, so the table is stale*" $output]
} -result {1 1}

test veriloga-7 {a table of 1024 codes is refused} -body {
    set folder [calibrated_folder ten_bits]
    set components [::rsdac::files::components [file join $folder lin_components.txt]]
    set numbers [::rsdac::calibrate::assemblies [dict get $components weights] 8 10 nearest 4]
    restamp $folder $numbers 10
    lassign [write_model $folder ten_bits] code output
    list $code [string match "*the table holds 1024 codes; the model takes 256*" $output]
} -result {1 1}

test veriloga-8 {a table that sets a code past 255 is refused} -body {
    set folder [calibrated_folder past_end]
    set numbers [table_of $folder]
    lset numbers 256 1
    restamp $folder [lrange $numbers 0 256]
    lassign [write_model $folder past_end] code output
    list $code [string match "*the table sets code 256 past its 256 codes*" $output]
} -result {1 1}

test veriloga-9 {a level one LSB past its neighbour shows at its code} -body {
    set folder [calibrated_folder plain_step]
    set before [dict get [::rsdac::veriloga::read_model [lindex [write_model $folder plain] 2]] level]
    set lsb [::rsdac::veriloga::lsb $before]
    set numbers [table_of $folder]
    lset numbers 100 [lindex $numbers 101]
    restamp $folder [lrange $numbers 0 255]
    lassign [write_model $folder raised] code output out
    set after [dict get [::rsdac::veriloga::read_model $out] level]
    set changed {}
    set index 0
    foreach old $before new $after {
        if {$old != $new} {
            lappend changed $index
        }
        incr index
    }
    list $code $changed [format %.2f [expr {([lindex $after 100] - [lindex $after 99]) / $lsb}]] \
        [expr {[lindex $after 100] == [lindex $before 101]}]
} -result {0 100 2.00 1}

test veriloga-10 {a sweep off the grid, short, garbled or without current is refused} -body {
    set folder [calibrated_folder bad_sweeps]
    set results {}
    foreach {name edit} {
        off_grid {lset lines 3 "0.08 1e-5"; set lines}
        short {lrange $lines 0 end-1}
        garbled {lset lines 5 "0.125 lots"; set lines}
        dead {lmap line $lines {lreplace $line 1 1 0}}
    } {
        lassign [write_model $folder $name [sweep_file $name.txt $edit]] code output
        lappend results $code [lindex [regexp -inline -line {output sweep \S+ (.*)$} $output] 1]
    }
    set results
} -result {1 {line 4: 0.08 V where 0.075 V belongs} 1 {holds 48 points, not 49} 1 {line 6: 'lots' is not a finite number} 1 {sinks 0.0 A at 0.6 V, not above zero}}

test veriloga-11 {the written model compiles and gives each code's level} -body {
    set folder [calibrated_folder compiled]
    set out [lindex [write_model $folder compiled] 2]
    set osdi [fresh compiled.osdi]
    exec openvaf $out -o $osdi 2>@1
    set model [::rsdac::veriloga::read_model $out]
    set points {{0 0.6} {100 0.6} {255 0.6} {255 0.3} {255 0.3125}}
    set currents [::rsdac::veriloga::run_model $osdi $points [fresh compiled_decks]]
    set levels [dict get $model level]
    set shape [dict get $model shape]
    set expected [list [lindex $levels 0] [lindex $levels 100] [lindex $levels 255] \
        [expr {[lindex $levels 255] * [lindex $shape 12]}] \
        [expr {[lindex $levels 255] * ([lindex $shape 12] + [lindex $shape 13]) / 2}]]
    lmap point $points value $expected {
        expr {abs([dict get $currents [::rsdac::veriloga::point_name $point]] - $value) < 1e-9 * $value}
    }
} -result {1 1 1 1 1}

test veriloga-12 {the worst difference is found in either order} -body {
    set points {{1 0.3} {1 0.9}}
    set transistor {c1_v3000 1.0e-7 c1_v9000 1.0e-7}
    lassign [::rsdac::veriloga::compare $points $transistor {c1_v3000 1.02e-7 c1_v9000 0.97e-7} 1e-7] \
        rows first where_first
    lassign [::rsdac::veriloga::compare $points $transistor {c1_v3000 0.97e-7 c1_v9000 1.02e-7} 1e-7] \
        rows second where_second
    list [format %.2f $first] $where_first [format %.2f $second] $where_second
} -result {0.03 {1 0.9} 0.03 {1 0.3}}

test veriloga-13 {a difference just past 0.1 LSB fails and one just inside passes} -body {
    list [refusal {::rsdac::veriloga::judge 0.0999 {1 0.3}}] \
        [refusal {::rsdac::veriloga::judge 0.1001 {16 0.9}}]
} -result {{ok {}} {{RSDAC REFUSED} {the model differs by 0.1001 LSB at code 16, 0.9 V, past 0.1 LSB}}}

test veriloga-14 {a model without a level or without its run's digest is refused} -body {
    set folder [calibrated_folder cut_model]
    set out [lindex [write_model $folder cut_model] 2]
    set text [slurp $out]
    set no_level [scratch_file no_level.va [regsub -line {^\s*parameter real level_77 .*$} $text ""]]
    set no_digest [scratch_file no_digest.va [regsub -line {^// with table MD5 .*$} $text "//"]]
    list [lindex [refusal {::rsdac::veriloga::read_model $no_level}] 1] \
        [lindex [refusal {::rsdac::veriloga::read_model $no_digest}] 1]
} -match glob -result {{model *no_level.va has no parameter level_77} {model *no_digest.va names no table MD5}}

test veriloga-15 {the check script refuses a missing compiled model} -body {
    set folder [calibrated_folder no_osdi]
    set out [lindex [write_model $folder no_osdi] 2]
    set failed [catch {exec tclsh [file join $root benches veriloga_check.tcl] -model $out \
        -osdi [fresh none.osdi] 2>@1} output]
    list $failed [string match "*no compiled model *none.osdi*" $output]
} -result {1 1}

test veriloga-16 {the written and the committed model take a module name of their own} -body {
    set folder [calibrated_folder own_name]
    set written [slurp [lindex [write_model $folder own_name] 2]]
    set committed [file join $root models rs_idac8_coded.va]
    set declaration {module rs_idac8_coded(VDD, VSS, IOUT, D7, D6, D5, D4, D3, D2, D1, D0);}
    list [llength [lsearch -all -exact [split $written \n] $declaration]] \
        [llength [regexp -all -inline -line {^module } $written]] \
        [string match "*must not bind this module to the rs_idac8 cell*" $written] \
        [llength [dict get [::rsdac::veriloga::read_model $committed] level]] \
        [llength [lsearch -all -exact [split [slurp $committed] \n] $declaration]] \
        [file exists [file join $root models rs_idac8.va]]
} -result {1 1 1 256 1 0}

test veriloga-17 {a model that declares the block's cell name or no module is refused} -body {
    set folder [calibrated_folder block_name]
    set out [lindex [write_model $folder block_name] 2]
    set text [slurp $out]
    set clash [scratch_file block_name.va [regsub -line {^module rs_idac8_coded\(} $text {module rs_idac8(}]]
    set bare [scratch_file no_module.va [regsub -line {^module .*$} $text ""]]
    set failed [catch {exec tclsh [file join $root benches veriloga_check.tcl] -model $clash \
        -osdi [fresh unused.osdi] 2>@1} output]
    list [lindex [refusal {::rsdac::veriloga::read_model $clash}] 1] \
        [lindex [refusal {::rsdac::veriloga::read_model $bare}] 1] \
        $failed [string match "*declares module rs_idac8, not rs_idac8_coded*" $output]
} -match glob -result {{model *block_name.va declares module rs_idac8, not rs_idac8_coded} {model *no_module.va declares no module} 1 1}

# Inputs at 0.55 V lie below half of the 1.2 V supply and inputs at 0.65 V
# above it, so code 255 sinks code 0's level at the one and its own at the
# other.
test veriloga-18 {the code's inputs switch at half of VDD} -body {
    set folder [calibrated_folder threshold]
    set out [lindex [write_model $folder threshold] 2]
    set osdi [fresh threshold.osdi]
    exec openvaf $out -o $osdi 2>@1
    set levels [dict get [::rsdac::veriloga::read_model $out] level]
    set name [::rsdac::veriloga::point_name {255 0.6}]
    lmap high {0.55 0.65} code {0 255} {
        set currents [::rsdac::veriloga::run_model $osdi {{255 0.6}} [fresh threshold_$code] $high]
        expr {abs([dict get $currents $name] - [lindex $levels $code]) < 1e-9 * [lindex $levels $code]}
    }
} -result {1 1}

cleanupTests
