# Search, calibration and sample tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give the distance of each assembly from its target
# Sums run in canonical order, so every mode is judged alike.
proc distances {weights numbers targets} {
    lmap number $numbers target $targets {
        set sum 0.0
        set k 0
        foreach weight $weights {
            if {($number >> $k) & 1} {
                set sum [expr {$sum + $weight}]
            }
            incr k
        }
        expr {abs($target - $sum)}
    }
}

# Draw one scaled random set
proc random_set {grouping bits sigma seed} {
    set nominal [::rsdac::weights::nominal $grouping $bits]
    set values [::rsdac::sample::components $nominal $sigma $seed 0]
    set total [tcl::mathop::+ {*}$values]
    return [lmap value $values {expr {$value * ((1 << $bits) - 1) / $total}}]
}

test search-1 {exact equals the exhaustive reference on 200 random sets} -body {
    set differ {}
    set groupings {un hs bw}
    for {set index 0} {$index < 200} {incr index} {
        set bits [expr {3 + $index % 4}]
        set grouping [lindex $groupings [expr {$index % 3}]]
        set resolution [expr {$bits + $index % 4}]
        set sigma [expr {0.02 + 0.01 * ($index % 25)}]
        set weights [random_set $grouping $bits $sigma [expr {1000 + $index}]]
        set targets [::rsdac::search::targets $bits $resolution]
        if {[::rsdac::search::exact $weights $targets]
            ne [::rsdac::search::exhaustive $weights $targets]} {
            lappend differ $index
        }
    }
    set differ
} -result {}

test search-2 {exact equals the reference on nominal sets full of ties} -body {
    set differ {}
    foreach {grouping bits} {un 8 un 6 hs 6 bw 6 un 4} {
        foreach resolution [list $bits [expr {$bits + 1}]] {
            set weights [::rsdac::weights::nominal $grouping $bits]
            set targets [::rsdac::search::targets $bits $resolution]
            if {[::rsdac::search::exact $weights $targets]
                ne [::rsdac::search::exhaustive $weights $targets]} {
                lappend differ $grouping$bits/$resolution
            }
        }
    }
    set differ
} -result {}

test search-3 {ties are resolved the same way twice} -body {
    set first [::rsdac::search::assign [::rsdac::weights::nominal un 8] 8 9 exact]
    set second [::rsdac::search::assign [::rsdac::weights::nominal un 8] 8 9 exact]
    expr {$first eq $second}
} -result 1

# Codes 1 to 4 of the 8-bit UN set can each take a single C0 component or a
# smaller assembly; the tie rules pick one component, the lowest numbered.
test search-4 {a tie goes to fewer components, then the lower number} -body {
    lrange [::rsdac::search::assign [::rsdac::weights::nominal un 8] 8 8 exact] 0 4
} -result {0 1 2 3 4}

test search-5 {approx is never better than exact} -body {
    set better {}
    for {set index 0} {$index < 20} {incr index} {
        set weights [random_set un 8 [expr {0.05 + 0.01 * $index}] [expr {2000 + $index}]]
        set targets [::rsdac::search::targets 8 9]
        set exact [distances $weights [::rsdac::search::exact $weights $targets] $targets]
        set approx [distances $weights [::rsdac::search::approx $weights $targets] $targets]
        foreach a $approx e $exact {
            if {$a < $e - 1e-12} {
                lappend better $index
                break
            }
        }
    }
    set better
} -result {}

test search-6 {the search refuses a width past 12 bits and a resolution out of range} -body {
    list [catch {::rsdac::search::assign {1 2} 13 13 exact}] \
        [catch {::rsdac::search::assign {1 2} 2 11 exact}] \
        [catch {::rsdac::search::assign {1 2} 2 1 exact}] \
        [catch {::rsdac::search::assign {1 2} 2 2 quick}]
} -result {1 1 1 1}

test search-7 {the command writes an assignment that metrics reads} -body {
    set table [fresh nominal_table.txt]
    lassign [run search -grouping un -bits 8 -resolution 8 -out $table] code
    lassign [run metrics -components [file join $cases components_un8.txt] \
        -assignment $table -delta 0.95] metrics_code output
    list $code $metrics_code [dict exists [figures $output] dnl_max_lsb]
} -result {0 0 1}

test search-8 {the search takes a resolution of exactly N0 + 8} -body {
    llength [::rsdac::search::assign {1 2} 2 10 exact]
} -result 1024

# Weights 1 and 2, targets 3 and then 0.9: the second search starts from the
# first answer, whose sum of 3 lies above its target, and must still reach
# the single 1, number 1. With rising targets an answer whose sum lies above
# the next target is still that target's nearest, so only a falling target
# tests this start.
test search-9 {a target below the previous answer's sum still takes its nearest} -body {
    ::rsdac::search::exact {1 2} {3 0.9}
} -result {3 1}

# With currents a = 0.98, b and c = 1.3 of the 2-bit HS set (three components
# of weight 1), code 1 takes the single component nearest the mean unit
# m = (2.28 + b) / 3. Its distances are (b - 0.66) / 3 for a and
# (2.28 - 2 b) / 3 for b, equal at b = 0.98, so b = 0.979 keeps a and
# b = 0.981 takes b.
foreach {name current expected} {under 0.979 100 past 0.981 010} {
    test calibrate-$name "code 1 with b = $current" -body {
        set path [scratch_file halfway_$name.txt "bits 2\ngrouping hs\n0.98\n$current\n1.3\n"]
        set prefix [fresh halfway_$name]
        lassign [run calibrate -components $path -out $prefix] code
        set fh [open $prefix.txt r]
        set lines [split [read $fh] \n]
        close $fh
        list $code [lindex $lines 4]
    } -result [list 0 "1 $expected"]
}

test calibrate-rom {the ROM has 1024 words with bit k on SEL[k]} -body {
    set path [scratch_file nominal_un8.txt "bits 8\ngrouping un\n[join [::rsdac::weights::nominal un 8] \n]\n"]
    set prefix [fresh rom]
    lassign [run calibrate -components $path -out $prefix] code
    set fh [open $prefix.hex r]
    set words [split [string trimright [read $fh] \n] \n]
    close $fh
    list $code [llength $words] [lrange $words 0 2] [lindex $words 15] [lindex $words 255] \
        [lindex $words 256] [lindex $words end]
} -result {0 1024 {0000 0001 0002} 0010 7fff 0000 0000}

test calibrate-stamp {the stamp records the currents and the table's digest} -body {
    set prefix [fresh stamp]
    set case [file join $cases calibration_un8_seed1.txt]
    lassign [run calibrate -components $case -out $prefix] code
    set fh [open $prefix.stamp r]
    set stamp [read $fh]
    close $fh
    set fh [open $prefix.hex r]
    set rom [read $fh]
    close $fh
    package require md5
    list $code [regexp -line {^current 0 1\.05188357492e-0?7$} $stamp] \
        [regexp -line "^table_md5 [string tolower [md5::md5 -hex $rom]]\$" $stamp]
} -result {0 1 1}

test calibrate-tenbit {a 10-bit table of exactly 1,024 codes fills the ROM} -body {
    set prefix [fresh tenbit]
    lassign [run calibrate -components [file join $cases calibration_un8_seed1.txt] \
        -out $prefix -resolution 10] code
    set fh [open $prefix.hex r]
    set words [split [string trimright [read $fh] \n] \n]
    close $fh
    list $code [llength $words] [lindex $words end]
} -result {0 1024 7fff}

test calibrate-elevenbit {an 11-bit table of 2,048 codes is refused} -body {
    set prefix [fresh elevenbit]
    lassign [run calibrate -components [file join $cases calibration_un8_seed1.txt] \
        -out $prefix -resolution 11] code output
    list $code [string match "*the ROM holds 1024 codes*" $output] \
        [llength [glob -nocomplain $prefix.*]]
} -result {1 1 0}

# Worked by hand, components taken heaviest first:
# Weights 1, 2 and 3, target 2. Weight 3: keep leaves 2 off, adding leaves 1,
# so add (sum 3). Weight 2: keep leaves 1 off, adding leaves 3, swapping the 3
# for the 2 leaves 0, so swap (sum 2). Weight 1: keep leaves 0, so keep. The
# assembly is the 2 alone, number 2.
# Weights 1, 2 and 3, target 0: nothing added comes nearer, number 0.
# Weights 1 and 1, target 0.7: the first 1 is added (0.3 off against 0.7);
# swapping it for the second 1 is no nearer, so it stays, number 1.
test approx-hand {the approximate search against hand-worked cases} -body {
    list [::rsdac::search::approx {1 2 3} {2 0}] [::rsdac::search::approx {1 1} {0.7}]
} -result {{2 0} 1}

# Calibrate a component file and give its largest |DNL| and code
proc calibrated_dnl {path criterion} {
    set prefix [fresh [file rootname [file tail $path]]_$criterion]
    lassign [run calibrate -components $path -out $prefix -criterion $criterion] code
    lassign [run metrics -components $path -assignment $prefix.txt -delta 0.95] metrics_code output
    set found [figures $output]
    return [list $code $metrics_code [format %.4f [dict get $found dnl_max_lsb]] \
        [dict get $found dnl_max_code]]
}

# The two samples from a draw outside the project
# An independent reading of the engine found 0.506 LSB at code 247 and 0.621
# LSB at code 248 with the nearest assemblies. A figure above 0.5 LSB under
# nearest is the physics of the sample, and the tests hold the figures that
# each criterion gives.
set fixtures [file join $root tests fixtures]
test criterion-1 {the first outside sample under both criteria} -body {
    set path [file join $fixtures tail_16pct_sample1.txt]
    set nearest [calibrated_dnl $path nearest]
    set least [calibrated_dnl $path dnl]
    puts "criterion-1: nearest $nearest, dnl $least"
    list $nearest $least
} -result {{0 0 0.5059 247} {0 0 0.3533 21}}

test criterion-2 {the second outside sample under both criteria} -body {
    set path [file join $fixtures tail_16pct_sample2.txt]
    set nearest [calibrated_dnl $path nearest]
    set least [calibrated_dnl $path dnl]
    puts "criterion-2: nearest $nearest, dnl $least"
    list $nearest $least
} -result {{0 0 0.6205 248} {0 0 0.1400 74}}

# Ideal binary weights give many sequences with no DNL at all, all ties
test criterion-3 {a tie between sequences goes the same way twice, to the nearest} -body {
    set weights {1.0 2.0 4.0 8.0}
    set first [::rsdac::search::dnl_assign $weights 4 4 0.95]
    set second [::rsdac::search::dnl_assign $weights 4 4 0.95]
    list [expr {$first eq $second}] [expr {$first eq [::rsdac::search::assign $weights 4 4 exact]}]
} -result {1 1}

test criterion-4 {an unknown criterion is refused and writes nothing} -body {
    set prefix [fresh unknown_criterion]
    lassign [run calibrate -components [file join $cases calibration_un8_seed1.txt] \
        -out $prefix -criterion lowest] code output
    list $code [string match "*criterion 'lowest' is not known*" $output] \
        [llength [glob -nocomplain $prefix.*]]
} -result {1 1 0}

test criterion-5 {the dnl criterion refuses the 10-bit table} -body {
    lassign [run calibrate -components [file join $cases calibration_un8_seed1.txt] \
        -out [fresh tenbit_dnl] -criterion dnl -resolution 10] code output
    list $code [string match "*makes the 8-bit table only*" $output]
} -result {1 1}

test criterion-6 {a candidate count of 0 or a word is refused} -body {
    set path [file join $cases calibration_un8_seed1.txt]
    lassign [run calibrate -components $path -out [fresh zero] -criterion dnl -candidates 0] zero
    lassign [run calibrate -components $path -out [fresh word] -criterion dnl -candidates four] word
    list $zero $word
} -result {1 1}

test criterion-7 {the stamp records the criterion and its candidates} -body {
    set prefix [fresh stamp_dnl]
    lassign [run calibrate -components [file join $cases calibration_un8_seed1.txt] \
        -out $prefix -criterion dnl -candidates 6] code
    set fh [open $prefix.stamp r]
    set stamp [read $fh]
    close $fh
    list $code [regexp -line {^criterion dnl$} $stamp] [regexp -line {^candidates 6$} $stamp]
} -result {0 1 1}

# The sums of 1.1, 1.9 and 4.2 are 0, 1.1, 1.9, 3.0, 4.2, 5.3, 6.1 and 7.2.
# For a target of 3.0 the two at or below are 3.0 and 1.9 and the two above
# are 4.2 and 5.3, ranked by distance 0, 1.1, 1.2 and 2.3.
test criterion-8 {each code's candidates lie on both sides, the nearest first} -body {
    lassign [::rsdac::search::subset_sums {1.1 1.9 4.2}] sums order
    set lists [::rsdac::search::candidates $sums $order {3.0} 4]
    lmap number [lindex $lists 0] {format %.4g [lindex $sums $number]}
} -result {3 1.9 4.2 5.3}

# Twelve binary weights give every code of 12 bits exactly, so code k takes
# assembly k at the largest width the search allows.
test criterion-9 {the dnl search takes N0 of exactly 12 and refuses 13} -body {
    set weights [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11} {expr {double(1 << $bit)}}]
    set table [::rsdac::search::dnl_assign $weights 12 1 0.95]
    set codes {}
    for {set code 0} {$code < 4096} {incr code} {
        lappend codes $code
    }
    list [expr {$table eq $codes}] \
        [catch {::rsdac::search::dnl_assign $weights 13 1 0.95} message] $message
} -result {1 1 {the search runs for N0 up to 12, not 13}}

# Check each refused component file
foreach {name file} {
    short     components_short.txt
    nan       components_nan.txt
    negative  components_negative.txt
    bits      components_wrong_bits.txt
} {
    test calibrate-refuse-$name "calibrate refuses a $name file and writes nothing" -body {
        set prefix [fresh refused_$name]
        lassign [run calibrate -components [file join $cases $file] -out $prefix] code
        list $code [llength [glob -nocomplain $prefix.*]]
    } -result {1 0}
}

test limit-1 {a DNL just past the limit fails the check} -body {
    set path [scratch_file past_limit.txt "bits 2\ngrouping bw\n1.2501\n1.7499\n"]
    set table [scratch_file past_table.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n2 01\n3 11\n"]
    lassign [run metrics -components $path -assignment $table -limit 0.5] code output
    list $code [string match "*DNL above 0.5 LSB: 0.5002 LSB at code 1*" $output]
} -result {1 1}

test limit-2 {a DNL just under the limit passes the check} -body {
    set path [scratch_file under_limit.txt "bits 2\ngrouping bw\n1.2499\n1.7501\n"]
    set table [scratch_file under_table.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n2 01\n3 11\n"]
    lindex [run metrics -components $path -assignment $table -limit 0.5] 0
} -result 0

test limit-3 {a garbled limit is refused before anything is written} -body {
    set out [fresh garbled_limit.txt]
    set path [scratch_file garbled_limit_components.txt "bits 2\ngrouping bw\n1\n2\n"]
    set table [scratch_file garbled_table.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n2 01\n3 11\n"]
    lassign [run metrics -components $path -assignment $table -limit half -out $out] code
    list $code [file exists $out]
} -result {1 0}

test limit-4 {a falling table misses the limit} -body {
    set path [scratch_file falling.txt "bits 2\ngrouping bw\n1\n2\n"]
    set table [scratch_file falling_table.txt "bits 2\ngrouping bw\nresolution 2\n0 11\n1 01\n2 10\n3 00\n"]
    lassign [run metrics -components $path -assignment $table -limit 0.5] code output
    list $code [string match "*DNL above 0.5 LSB: the references fall*" $output]
} -result {1 1}

test sample-1 {a sample repeats from its seed and index} -body {
    set nominal [::rsdac::weights::nominal un 8]
    set first [::rsdac::sample::components $nominal 0.1 7 3]
    set again [::rsdac::sample::components $nominal 0.1 7 3]
    set other [::rsdac::sample::components $nominal 0.1 7 4]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test sample-2 {the unit spread of many draws is near sigma} -body {
    set values [::rsdac::sample::components [lrepeat 4000 1] 0.2 11 0]
    set mean [expr {[tcl::mathop::+ {*}$values] / 4000.0}]
    set spread [expr {sqrt([tcl::mathop::+ {*}[lmap v $values {expr {($v - $mean) ** 2}}]] / 3999.0)}]
    list [expr {abs($mean - 1.0) < 0.02}] [expr {abs($spread - 0.2) < 0.01}]
} -result {1 1}

test sample-3 {a garbled sigma is refused} -body {
    lindex [run sample -grouping un -bits 8 -sigma 15% -seed 1] 0
} -result 1

cleanupTests
