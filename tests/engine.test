# Weight set and metrics tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Write a component file
proc components {name bits grouping values} {
    set text "bits $bits\ngrouping $grouping\n[join $values \n]\n"
    return [scratch_file $name $text]
}

# Write the binary assignment of a BW set
# Code d switches component i when bit i of d is set.
proc binary_assignment {name bits} {
    set text "bits $bits\ngrouping bw\nresolution $bits\n"
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set assembly ""
        for {set i 0} {$i < $bits} {incr i} {
            append assembly [expr {($code >> $i) & 1}]
        }
        append text "$code $assembly\n"
    }
    return [scratch_file $name $text]
}

# Give the multiset of a list as value and count pairs
proc multiset {values} {
    set counts {}
    foreach value [lsort -integer $values] {
        dict incr counts $value
    }
    return $counts
}

test weights-1 {the 8-bit UN set in canonical order} -body {
    ::rsdac::weights::nominal un 8
} -result {1 2 4 8 15 30 59 117 1 2 4 8 1 2 1}

test weights-dr7 {the 8-bit UN set has no plain binary assembly} -body {
    set base [lrange [::rsdac::weights::nominal un 8] 0 7]
    list [tcl::mathop::+ {*}$base] [lmap weight {16 32 64 128} {expr {$weight in $base}}]
} -result {236 {0 0 0 0}}

test weights-2 {the published 10-bit HS set of 19 elements} -body {
    set set [::rsdac::weights::nominal hs 10]
    list [llength $set] [expr {[multiset $set] eq [multiset {1 1 1 2 2 4 4 8 8 16 16 32 32
        64 64 128 128 256 256}]}]
} -result {19 1}

test weights-3 {the published 10-bit UN set of 20 elements} -body {
    set set [::rsdac::weights::nominal un 10]
    list [llength $set] [expr {[multiset $set] eq [multiset {1 1 1 1 2 2 2 2 4 4 4 8 8 16
        16 31 62 123 245 490}]}]
} -result {20 1}

test weights-4 {every set from 2 to 16 bits sums to 2^N0 - 1} -body {
    set wrong {}
    foreach grouping {bw hs un} {
        for {set bits 2} {$bits <= 16} {incr bits} {
            set set [::rsdac::weights::nominal $grouping $bits]
            if {[tcl::mathop::+ {*}$set] != (1 << $bits) - 1} {
                lappend wrong $grouping $bits
            }
        }
    }
    set wrong
} -result {}

test weights-5 {a width just past the range is refused} -body {
    list [lindex [run weights -grouping un -bits 17] 0] [lindex [run weights -grouping un -bits 1] 0]
} -result {1 1}

test weights-6 {an unknown grouping is refused by name} -body {
    lassign [run weights -grouping rs -bits 8] code output
    list $code [string match "*grouping 'rs' is not known*" $output]
} -result {1 1}

test weights-7 {the command prints one weight a line} -body {
    lassign [run weights -grouping un -bits 4] code output
    list $code [split $output \n]
} -result {0 {1 2 3 5 1 2 1}}

# Hand calculation for the 2-bit BW set with actual weights 1.1 and 1.9
# theta = 0, 0.275, 0.475, 0.75 and 1, the code centres 0.125, 0.375, 0.625, 0.875.
# M = ((0.15^3 + 0.125^3) + (0.1^3 + 0.1^3) + (0.125^3 + 0.15^3) + (0.125^3 + 0.125^3)) / 3
#   = (0.005328125 + 0.002 + 0.005328125 + 0.00390625) / 3 = 0.00552083
# H = -log2 sqrt(12 M) = -0.5 log2 0.06625 = 1.95797 bits.
# LSB = 0.75 / 3 = 0.25, so the steps are 0.275, 0.2 and 0.275, and DNL is 0.1,
# -0.2 and 0.1, the largest |DNL| 0.2 at code 1.
test metrics-1 {a 2-bit set against the hand calculation} -body {
    lassign [run metrics -components [components hand.txt 2 bw {1.1 1.9}] \
        -assignment [binary_assignment hand_binary.txt 2]] code output
    set found [figures $output]
    list $code [format %.8f [dict get $found m]] [format %.5f [dict get $found h_bits]] \
        [format %.6f [dict get $found dnl_max_lsb]] [dict get $found dnl_max_code]
} -result {0 0.00552083 1.95797 0.200000 1}

test metrics-2 {ideal references at 8 bits and delta 0.95} -body {
    lassign [run metrics -components [components ideal.txt 8 bw {1 2 4 8 16 32 64 128}] \
        -assignment [binary_assignment ideal_binary.txt 8] -delta 0.95] code output
    set found [figures $output]
    list $code [format %.3f [dict get $found h_bits]] [format %.3f [dict get $found h_literal_bits]]
} -result {0 7.924 8.035}

test metrics-3 {ideal references give exactly N0 at delta 1} -body {
    set result {}
    foreach bits {3 8} {
        set weights [::rsdac::weights::nominal bw $bits]
        lassign [run metrics -components [components ideal$bits.txt $bits bw $weights] \
            -assignment [binary_assignment ideal_binary$bits.txt $bits]] code output
        lappend result $code [format %.12f [dict get [figures $output] h_bits]]
    }
    set result
} -result {0 3.000000000000 0 8.000000000000}

# With weights 1 + x and 2 - x the middle step is -2x LSB, so x = 0.2501 gives a
# |DNL| of 0.5002 and x = 0.2499 gives 0.4998.
test metrics-4 {DNL just past 0.5 LSB} -body {
    lassign [run metrics -components [components past.txt 2 bw {1.2501 1.7499}] \
        -assignment [binary_assignment past_binary.txt 2]] code output
    set value [dict get [figures $output] dnl_max_lsb]
    list $code [expr {$value > 0.5}] [format %.4f $value]
} -result {0 1 0.5002}

test metrics-5 {DNL just under 0.5 LSB} -body {
    lassign [run metrics -components [components under.txt 2 bw {1.2499 1.7501}] \
        -assignment [binary_assignment under_binary.txt 2]] code output
    set value [dict get [figures $output] dnl_max_lsb]
    list $code [expr {$value > 0.5}] [format %.4f $value]
} -result {0 0 0.4998}

# DNL of 0.3, -0.1 and -0.2 LSB, then the same steps in reverse order
test metrics-6 {the largest |DNL| is found when it comes first} -body {
    set result [::rsdac::metrics::linearity {0 0.325 0.55 0.75 1.0} 2 1.0]
    list [format %.6f [dict get $result dnl_max]] [dict get $result dnl_max_code]
} -result {0.300000 0}

test metrics-7 {the largest |DNL| is found when it comes last} -body {
    set result [::rsdac::metrics::linearity {0 0.2 0.425 0.75 1.0} 2 1.0]
    list [format %.6f [dict get $result dnl_max]] [dict get $result dnl_max_code]
} -result {0.300000 2}

test metrics-8 {an inversion is reported and M takes the references sorted} -body {
    set inverted [::rsdac::metrics::linearity {0 0.3 0.2 0.75 1.0} 2 1.0]
    set sorted [::rsdac::metrics::mean_square {0 0.2 0.3 0.75 1.0} 2 1.0]
    set unsorted [::rsdac::metrics::mean_square {0 0.3 0.2 0.75 1.0} 2 1.0]
    list [dict get $inverted inversions] [format %.6f [dict get $inverted dnl_max]] \
        [expr {$sorted == $unsorted}]
} -result {1 1.400000 1}

test metrics-9 {the central range at 8 bits and delta 0.95} -body {
    ::rsdac::metrics::central 8 0.95
} -result {6 249}

test metrics-10 {the nominal UN references of the committed currents} -body {
    set text "bits 8\ngrouping un\nresolution 8\n"
    set weights [::rsdac::weights::nominal un 8]
    for {set code 0} {$code < 256} {incr code} {
        set assembly [string repeat 0 15]
        if {$code == 255} {
            set assembly [string repeat 1 15]
        }
        append text "$code $assembly\n"
    }
    lassign [run metrics -components [file join $cases components_un8.txt] \
        -assignment [scratch_file flat.txt $text] -delta 1] code output
    list $code [dict get [figures $output] high_code]
} -result {0 255}

# Levels 0, 1, 1 and 3 of weights 1 and 2, codes 1 and 2 on one assembly.
# The LSB is 3 / 3 = 1, so INL is 0, 0, -1 and 0: the worst |INL| is 1 at
# code 2, and negative. The step from code 1 to 2 is -1 LSB exactly, two equal
# levels, which is no inversion.
test metrics-11 {a negative INL counts as the worst, and equal levels are no inversion} -body {
    set table [scratch_file equal_levels.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n2 10\n3 11\n"]
    lassign [run metrics -components [components equal_levels_components.txt 2 bw {1 2}] \
        -assignment $table -delta 1] code output
    set found [figures $output]
    list $code [format %.6f [dict get $found inl_max_lsb]] [dict get $found inl_max_code] \
        [dict get $found inversions]
} -result {0 1.000000 2 0}

test refuse-assignment-4 {a code past the last of the resolution is refused} -body {
    set path [scratch_file past_code.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n2 01\n4 11\n"]
    lassign [run metrics -components [components past_code_components.txt 2 bw {1 2}] \
        -assignment $path] code output
    list $code [string match "*expected a code from 0 to 3*" $output]
} -result {1 1}

test refuse-assignment-5 {a negative code is refused} -body {
    set path [scratch_file negative_code.txt "bits 2\ngrouping bw\nresolution 2\n-1 00\n1 10\n2 01\n3 11\n"]
    lassign [run metrics -components [components negative_code_components.txt 2 bw {1 2}] \
        -assignment $path] code output
    list $code [string match "*expected a code from 0 to 3*" $output]
} -result {1 1}

test read-magnitude-1 {a value of -1e301 is refused as not finite} -body {
    set path [components huge_negative.txt 2 bw {1 -1e301}]
    list [catch {::rsdac::files::components $path} message] \
        [string match "*'-1e301' is not a finite number*" $message]
} -result {1 1}

test read-magnitude-2 {a value of exactly 1e300 is read} -body {
    set path [components huge.txt 2 bw {1 1e300}]
    catch {::rsdac::files::components $path}
} -result 0

# Read the numeric columns of a bench's output
test read-rows-magnitude-1 {a column value of -1e301 is refused as not finite} -body {
    set path [scratch_file rows_huge_negative.txt "0 1\n1 -1e301\n"]
    list [catch {::rsdac::files::numeric_rows $path waveform 2 "a time and a value"} message] \
        [string match "*line 2: '-1e301' is not a finite number*" $message]
} -result {1 1}

test read-rows-magnitude-2 {a column value of exactly -1e300 is read} -body {
    set path [scratch_file rows_huge.txt "0 1\n1 -1e300\n"]
    set rows [::rsdac::files::numeric_rows $path waveform 2 "a time and a value"]
    lmap row $rows {lmap value $row {format %g $value}}
} -result {{0 1} {1 -1e+300}}

# Check each refused component file
foreach {name file pattern} {
    missing   components_absent.txt       "*missing or unreadable*"
    empty     components_empty.txt        "*is empty*"
    nobody    components_empty_body.txt   "*holds 0 components*"
    nan       components_nan.txt          "*'NaN' is not a finite number*"
    word      components_word.txt         "*'0.59e-5x' is not a finite number*"
    negative  components_negative.txt     "*-5.9e-6 is not above zero*"
    zero      components_zero.txt         "*0 is not above zero*"
    short     components_short.txt        "*holds 14 components; the un set at 8 bits has 15*"
    bits      components_wrong_bits.txt   "*holds 15 components; the un set at 9 bits has 19*"
} {
    test refuse-$name "a component file that is $name is refused, writing nothing" -body {
        set out [fresh refused_$name.txt]
        lassign [run metrics -components [file join $cases $file] \
            -assignment [binary_assignment unused.txt 2] -out $out] code output
        list $code [string match $pattern $output] [file exists $out]
    } -result {1 1 0}
}

test refuse-assignment-1 {an assignment that skips a code is refused} -body {
    set path [scratch_file gap.txt "bits 2\ngrouping bw\nresolution 2\n0 00\n1 10\n3 11\n"]
    lassign [run metrics -components [components gap_components.txt 2 bw {1 2}] \
        -assignment $path] code output
    list $code [string match "*assigns 3 codes; resolution 2 needs 4*" $output]
} -result {1 1}

test refuse-assignment-2 {an assembly of the wrong length is refused} -body {
    set path [scratch_file long.txt "bits 2\ngrouping bw\nresolution 2\n0 000\n"]
    lassign [run metrics -components [components long_components.txt 2 bw {1 2}] \
        -assignment $path] code output
    list $code [string match "*must be 2 characters*" $output]
} -result {1 1}

test refuse-assignment-3 {a delta of zero is refused} -body {
    lassign [run metrics -components [components delta.txt 2 bw {1 2}] \
        -assignment [binary_assignment delta_binary.txt 2] -delta 0] code output
    list $code [string match "*delta must be above 0*" $output]
} -result {1 1}

test refuse-assignment-6 {a resolution that is no whole number is refused} -body {
    set path [scratch_file half_resolution.txt "bits 2\ngrouping bw\nresolution 2.5\n0 00\n1 10\n2 01\n3 11\n"]
    lassign [run metrics -components [components half_resolution_components.txt 2 bw {1 2}] \
        -assignment $path] code output
    list $code [string match "*resolution must be a whole number from 2 to 10, not '2.5'*" $output]
} -result {1 1}

cleanupTests
