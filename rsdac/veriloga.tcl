# Verilog-A model of one calibrated sample

namespace eval ::rsdac::veriloga {
    # Name the module and set its codes
    # The module takes the code's 8 inputs in place of the block's 19 pins,
    # so it must not carry the block's cell name.
    variable module rs_idac8_coded
    variable bits 8

    # Set the output sweep, in V
    # The model scales every level by full scale's output characteristic,
    # which the sweep gives from 0 V to 1.2 V. 0.6 V, where the lin bench
    # measures the levels, must be a point of it.
    variable sweep_start 0.0
    variable sweep_step 0.025
    variable sweep_points 49
    variable level_voltage 0.6

    # Name the sweep's files in the run's folder
    variable sweep_deck veriloga_sweep
    variable sweep_file veriloga_sweep.txt

    # Set the check's limit in LSB
    variable limit 0.1
}

# Read the calibrated levels of a finished lin run
# The components come from the run's component file and must agree with its
# states, the table must match its stamp, and the table must hold the 256
# codes of the 8-bit block and no more. A level is state 0's current plus
# the components of its code's assembly, at the bench's 0.6 V.
proc ::rsdac::veriloga::read_run {folder} {
    variable bits
    set components_path [file join $folder $::rsdac::lin::components_file]
    set components [::rsdac::files::components $components_path]
    set currents [dict get $components values]
    if {[dict get $components bits] != $bits || [dict get $components grouping] ne "un"} {
        ::rsdac::refuse "$components_path holds the [dict get $components grouping] set at\
            [dict get $components bits] bits; the model takes UN at $bits bits"
    }

    # Hold the component file to the states of phase 1
    lassign [::rsdac::lin::components [::rsdac::lin::read_states \
        [file join $folder $::rsdac::lin::states_file]]] off measured
    set index 0
    foreach current $currents value $measured {
        if {abs($current - $value) > 1e-9 * abs($value)} {
            ::rsdac::refuse "$components_path gives component $index as $current A, but the\
                run's states give $value A"
        }
        incr index
    }

    # Check the table against its stamp and count its codes
    set stamp_path [file join $folder $::rsdac::lin::stamp_file]
    lassign [::rsdac::lin::read_table [file join $folder $::rsdac::lin::table_file]] numbers rom
    ::rsdac::lin::check_stamp $stamp_path $rom $currents
    set fh [open $stamp_path r]
    set stamp [read $fh]
    close $fh
    if {![regexp -line {^resolution (\d+)$} $stamp -> resolution]} {
        ::rsdac::refuse "stamp $stamp_path has no resolution line"
    }
    set codes [expr {1 << $bits}]
    if {$resolution != $bits} {
        ::rsdac::refuse "the table holds [expr {1 << min($resolution, 20)}] codes; the model\
            takes $codes"
    }
    set used [lsearch -all -not -exact [lrange $numbers $codes end] 0]
    if {[llength $used] > 0} {
        ::rsdac::refuse "the table sets code [expr {$codes + [lindex $used 0]}] past its $codes\
            codes; the model takes $codes"
    }
    regexp -line {^table_md5 (\S+)$} $stamp -> digest

    # Predict every level
    set numbers [lrange $numbers 0 [expr {$codes - 1}]]
    set levels [lmap level [::rsdac::lin::predicted $currents $numbers] {expr {$off + $level}}]
    return [dict create off $off currents $currents numbers $numbers levels $levels \
        digest $digest conditions [conditions $folder]]
}

# Give the conditions of a run from its deck's title and seed
# A folder without run.sp gives none, and the model says so.
proc ::rsdac::veriloga::conditions {folder} {
    set path [file join $folder run.sp]
    if {![file isfile $path]} {
        return ""
    }
    set fh [open $path r]
    set deck [read $fh]
    close $fh
    if {![regexp -line {^\* run at (.+)$} $deck -> title]} {
        ::rsdac::refuse "$path has no title line that gives the run's conditions"
    }
    if {![regexp -line {^\.option seed=(\d+)} $deck -> seed]} {
        ::rsdac::refuse "$path gives no seed"
    }
    return "$title, seed $seed"
}

# Give the end-point LSB of a run's levels
proc ::rsdac::veriloga::lsb {levels} {
    variable bits
    lassign [::rsdac::metrics::central $bits $::rsdac::lin::delta] low high
    return [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
}

# Give the voltages of the output sweep
proc ::rsdac::veriloga::sweep_voltages {} {
    variable sweep_start
    variable sweep_step
    variable sweep_points
    set voltages {}
    for {set k 0} {$k < $sweep_points} {incr k} {
        lappend voltages [format %.6g [expr {$sweep_start + $k * $sweep_step}]]
    }
    return $voltages
}

# Sweep full scale's output in the run's folder
# The same sample at the same temperature, every SEL line high, IOUT swept
# from point to point. The idle event-driven node makes ngspice solve each
# point from the one before, as in the dc bench.
proc ::rsdac::veriloga::run_sweep {folder {home {}}} {
    variable sweep_deck
    variable sweep_file
    variable sweep_start
    variable sweep_step
    variable sweep_points
    set header [::rsdac::lin::run_header $folder]
    set stop [expr {$sweep_start + ($sweep_points - 1) * $sweep_step}]
    set text $header
    append text "Vdd vdd 0 {vdd}\nVvss vss 0 0\nVsel sel 0 {vdd}\nVout iout 0 0.6\n"
    append text "Bref vdd iref I = 1u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))\n"
    append text "Xdut vdd vss iref iout [string repeat {sel } 15]rs_idac8\n"
    append text "Aidle idle idle_level\n.model idle_level d_pulldown\n"
    append text ".control\noption noopiter reltol=1e-5\n"
    append text "dc Vout $sweep_start $stop $sweep_step\nlet full = -i(vout)\n"
    append text "wrdata $sweep_file full\n.endc\n.end\n"
    file delete -force [file join $folder $sweep_file]
    ::rsdac::lin::run_deck $folder $sweep_deck $text $home
    return [file join $folder $sweep_file]
}

# Read the output sweep
# Each line holds the output voltage and the current sunk, on the sweep's
# grid, and the current at the levels' voltage must be above zero.
proc ::rsdac::veriloga::read_sweep {path} {
    variable sweep_points
    variable level_voltage
    set rows [::rsdac::files::numeric_rows $path "output sweep" 2 "a voltage and a current"]
    set voltages [sweep_voltages]
    if {[llength $rows] != $sweep_points} {
        ::rsdac::refuse "output sweep $path holds [llength $rows] points, not $sweep_points"
    }
    set currents {}
    set number 0
    foreach row $rows voltage $voltages {
        incr number
        lassign $row given current
        if {abs($given - $voltage) > 1e-9} {
            ::rsdac::refuse "output sweep $path line $number: [format %g $given] V where\
                $voltage V belongs"
        }
        lappend currents $current
    }
    set reference [lindex $currents [lsearch -exact $voltages [format %.6g $level_voltage]]]
    if {$reference <= 0} {
        ::rsdac::refuse "output sweep $path sinks $reference A at $level_voltage V, not above zero"
    }
    return [lmap current $currents {expr {$current / $reference}}]
}

# Give a model's level and shape parameters from its text
proc ::rsdac::veriloga::parameters {text} {
    set result {}
    foreach {-> name value} [regexp -all -inline -line \
            {^\s*parameter real (level_\d+|shape_\d+) = (\S+);} $text] {
        dict set result $name $value
    }
    return $result
}

# Write the model's text
# OpenVAF reads no array parameters, so the array is one parameter a code,
# level_0 to level_255, chosen by a case statement, and the output
# characteristic one parameter a sweep point. source names the run.
proc ::rsdac::veriloga::model_text {run shape source} {
    variable module
    variable bits
    variable sweep_step
    variable sweep_points
    variable level_voltage
    set codes [expr {1 << $bits}]
    set levels [dict get $run levels]
    set lsb [lsb $levels]
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports D$bit
    }

    # Name the generator and the run
    set conditions [expr {[dict get $run conditions] eq "" ? "conditions not recorded, no run.sp"
        : [dict get $run conditions]}]
    set lines [list "// $module, rs_idac8 with the code table of one calibrated sample" \
        "// Written by rsdac veriloga from the lin run $source" \
        "// ($conditions)" \
        "// with table MD5 [dict get $run digest], and an output sweep of the same" \
        "// sample; do not edit." \
        "//" \
        "// The code D7 to D0 sets the sink from IOUT to VSS. Each level is the run's" \
        "// prediction at $level_voltage V from its measured components and table, and every level" \
        "// follows full scale's output characteristic, so the output conductance" \
        "// scales with the code. The inputs switch at half of VDD and draw nothing." \
        "//" \
        "// The ports are the code's, not the block's VDD VSS IREF IOUT SEL\[14:0\]," \
        "// so a netlister must not bind this module to the rs_idac8 cell." \
        "" "`include \"disciplines.vams\"" "" \
        "module $module\(VDD, VSS, IOUT, [join $ports {, }]);" \
        "    inout VDD, VSS, IOUT;" "    input [join $ports {, }];" \
        "    electrical VDD, VSS, IOUT, [join $ports {, }];" ""]

    # Give the levels and the output characteristic
    lappend lines [format "    // Sink at %g V of each code, in A; the end-point LSB is %.6e A" \
        $level_voltage $lsb]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "    parameter real level_%d = %.10e;" $code [lindex $levels $code]]
    }
    lappend lines "" [format "    // Full scale's sink over its value at %g V, from 0 V in steps of %g V" \
        $level_voltage $sweep_step]
    set index 0
    foreach value $shape {
        lappend lines [format "    parameter real shape_%d = %.10f;" $index $value]
        incr index
    }
    lappend lines [format "    parameter real shape_step = %g;" $sweep_step]

    # Read the code and look up its level
    lappend lines "" "    integer code;" "    integer index;" "    real level;" "    real low;" \
        "    real high;" "    real position;" "" "    analog begin" \
        "        // Read the code at half of VDD" "        code = 0;"
    foreach port $ports {
        set weight [expr {1 << [string range $port 1 end]}]
        lappend lines "        if (V($port, VSS) > V(VDD, VSS) / 2) code = code + $weight;"
    }
    lappend lines "" "        // Look up the level" "        case (code)"
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "            $code: level = level_$code;"
    }
    lappend lines "            default: level = 0;" "        endcase"

    # Interpolate the output characteristic
    set last [expr {$sweep_points - 2}]
    lappend lines "" "        // Interpolate the output characteristic" \
        "        // The end segments carry on past 0 V and past the sweep's top." \
        "        position = V(IOUT, VSS) / shape_step;" \
        "        index = floor(position);" \
        "        if (index < 0) index = 0;" \
        "        if (index > $last) index = $last;" \
        "        case (index)"
    for {set index 0} {$index <= $last} {incr index} {
        lappend lines "            $index: begin low = shape_$index; high = shape_[expr {$index + 1}]; end"
    }
    lappend lines "            default: begin low = 0; high = 0; end" "        endcase" "" \
        "        // Sink the level at the output's voltage" \
        "        I(IOUT, VSS) <+ level * (low + (high - low) * (position - index));" \
        "    end" "endmodule"
    return [join $lines \n]\n
}

# Read a model's levels and output characteristic
# Gives the two lists in order, and refuses a model with a parameter
# missing or with a module name other than its own.
proc ::rsdac::veriloga::read_model {path} {
    variable module
    variable bits
    variable sweep_points
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "model $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    # Hold the module to its own name
    if {![regexp -line {^module (\w+)\s*\(} $text -> name]} {
        ::rsdac::refuse "model $path declares no module"
    }
    if {$name ne $module} {
        ::rsdac::refuse "model $path declares module $name, not $module"
    }

    # Read the levels and the shape
    set parameters [parameters $text]
    set result {}
    foreach {kind count} [list level [expr {1 << $bits}] shape $sweep_points] {
        set values {}
        for {set k 0} {$k < $count} {incr k} {
            if {![dict exists $parameters ${kind}_$k]} {
                ::rsdac::refuse "model $path has no parameter ${kind}_$k"
            }
            lappend values [dict get $parameters ${kind}_$k]
        }
        dict set result $kind $values
    }
    if {![regexp -line {^// with table MD5 ([0-9a-f]{32})} $text -> digest]} {
        ::rsdac::refuse "model $path names no table MD5"
    }
    dict set result digest $digest
    return $result
}

# List the points of the check
# Codes at the levels' voltage, with 127 and 128 among them, and a low code,
# a middle one and full scale at both ends of the output range, where a
# wrong conductance shows. The last point lies between two sweep points.
proc ::rsdac::veriloga::check_points {} {
    set points {}
    foreach code {0 1 127 128 129 200 249 255} {
        lappend points [list $code 0.6]
    }
    foreach voltage {0.3 0.9} {
        foreach code {1 16 255} {
            lappend points [list $code $voltage]
        }
    }
    lappend points {255 0.3125}
    return $points
}

# Name a point for ngspice
proc ::rsdac::veriloga::point_name {point} {
    lassign $point code voltage
    return [format "c%d_v%d" $code [expr {round($voltage * 10000)}]]
}

# Run the compiled model at each point
# VDD is 1.2 V, the code's inputs sit at 0 V or at high, VDD unless given,
# and the output at the point's voltage. Gives a dict of each point's name
# and current sunk.
proc ::rsdac::veriloga::run_model {osdi points folder {high 1.2}} {
    variable module
    variable bits
    file mkdir $folder
    set ports {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports d$bit
    }
    set text "* $module at the check's points\n.control\npre_osdi [file normalize $osdi]\n.endc\n"
    append text "Vdd vdd 0 1.2\nVout iout 0 0.6\n"
    foreach port $ports {
        append text "V$port $port 0 0\n"
    }
    append text "Ndut vdd 0 iout [join $ports] sample\n.model sample $module\n"
    append text ".control\nset numdgt=12\n"
    foreach point $points {
        lassign $point code voltage
        for {set bit 0} {$bit < $bits} {incr bit} {
            append text "alter Vd$bit dc = [expr {($code >> $bit) & 1 ? $high : 0}]\n"
        }
        set name [point_name $point]
        append text "alter Vout dc = $voltage\nop\nlet $name = -i(vout)\nprint $name\n"
    }
    append text ".endc\n.end\n"
    set deck [file join $folder model_points.sp]
    ::rsdac::study::write_file $deck $text
    if {[catch {exec env HOME=$folder sh -c "cd [list $folder] && ngspice -b model_points.sp 2>&1"} \
            output]} {
        ::rsdac::refuse "ngspice failed on $deck: [lindex [split $output \n] end]"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(c\d+_v\d+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    foreach point $points {
        if {![dict exists $result [point_name $point]]} {
            ::rsdac::refuse "the model printed nothing at code [lindex $point 0],\
                [lindex $point 1] V; see $deck"
        }
    }
    return $result
}

# Compare the model with the transistor-level currents
# Gives one row a point, with the difference in LSB, and the worst point.
# An earlier point keeps the worst place when two differ alike.
proc ::rsdac::veriloga::compare {points transistor model lsb} {
    set rows {}
    set worst 0.0
    set worst_point {}
    foreach point $points {
        set name [point_name $point]
        foreach side {transistor model} {
            if {![dict exists [set $side] $name]} {
                ::rsdac::refuse "the $side side has no current at code [lindex $point 0],\
                    [lindex $point 1] V"
            }
        }
        set expected [dict get $transistor $name]
        set given [dict get $model $name]
        set difference [expr {($given - $expected) / $lsb}]
        lappend rows [list {*}$point $expected $given $difference]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set worst_point $point
        }
    }
    return [list $rows $worst $worst_point]
}

# Judge the worst difference against the check's limit
proc ::rsdac::veriloga::judge {worst point} {
    variable limit
    lassign $point code voltage
    if {$worst > $limit} {
        ::rsdac::refuse [format "the model differs by %.4f LSB at code %d, %g V, past %g LSB" \
            $worst $code $voltage $limit]
    }
}
