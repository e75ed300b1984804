# Mismatch study tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give the error code of a refused call
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list accepted]
}

# Round a list for comparison
proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

test study-scale-1 {a sample is scaled to sum to 2^N0 - 1} -body {
    # 2 + 4 = 6 units scaled to 3: each weight halves
    rounded [::rsdac::study::scale {2 4} 2]
} -result {1 2}

test study-scale-2 {a drawn sample sums to 255 after scaling} -body {
    set sample [::rsdac::sample::components [::rsdac::weights::nominal un 8] 0.2 8 0]
    format %.9f [tcl::mathop::+ {*}[::rsdac::study::scale $sample 8]]
} -result 255.000000000

test study-scale-3 {a garbled, empty or sumless sample is refused} -body {
    list [lindex [refusal {::rsdac::study::scale {1.0 abc} 8}] 0] \
        [lindex [refusal {::rsdac::study::scale {1.0 NaN} 8}] 0] \
        [lindex [refusal {::rsdac::study::scale {} 8}] 0] \
        [lindex [refusal {::rsdac::study::scale {-1.0 0.5} 8}] 0] \
        [lindex [refusal {::rsdac::study::scale {1.0 2.0} 1}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED}}

test study-percentile-1 {the 99th percentile of 1 to 200 by nearest rank} -body {
    # ceil(0.99 x 200) = 198, so the 198th smallest value, 198
    set values {}
    for {set value 1} {$value <= 200} {incr value} {
        lappend values $value
    }
    list [::rsdac::study::percentile $values 0.99] \
        [::rsdac::study::percentile [lreverse $values] 0.99]
} -result {198 198}

test study-percentile-2 {the 99th of 1,000 samples is the eleventh largest} -body {
    # ceil(0.99 x 1000) = 990: the 990th smallest of 1,000 is the 11th largest
    set values {}
    for {set value 0} {$value < 1000} {incr value} {
        lappend values [expr {$value / 1000.0}]
    }
    ::rsdac::study::percentile $values 0.99
} -result 0.989

test study-percentile-3 {the 90th percentile of two unequal values, both orders} -body {
    # ceil(0.9 x 2) = 2: the greater of the two
    list [::rsdac::study::percentile {0.31 0.52} 0.9] \
        [::rsdac::study::percentile {0.52 0.31} 0.9]
} -result {0.52 0.52}

test study-percentile-4 {an empty list, a garbled value or a bad fraction is refused} -body {
    list [lindex [refusal {::rsdac::study::percentile {} 0.9}] 0] \
        [lindex [refusal {::rsdac::study::percentile {0.1 x} 0.9}] 0] \
        [lindex [refusal {::rsdac::study::percentile {0.1 0.2} 0}] 0] \
        [lindex [refusal {::rsdac::study::percentile {0.1 0.2} 1.5}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED}}

test study-failing-1 {a |DNL| just past 0.5 fails and one just under passes} -body {
    list [::rsdac::study::failing {0.5001}] [::rsdac::study::failing {0.4999}] \
        [::rsdac::study::failing {0.5}] [::rsdac::study::failing {-0.5001}]
} -result {1.0 0.0 0.0 1.0}

test study-failing-2 {the failing fraction counts each sample once} -body {
    ::rsdac::study::failing {0.1 0.5001 0.4999 0.7}
} -result 0.5

test study-failing-3 {an empty or garbled DNL list is refused} -body {
    list [lindex [refusal {::rsdac::study::failing {}}] 0] \
        [lindex [refusal {::rsdac::study::failing {0.2 {}}}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED}}

test study-row-1 {the chance that 40 samples pass at 1 % failing} -body {
    # (1 - 0.01)^40 = exp(40 ln 0.99) = exp(-0.40201) = 0.669
    format %.3f [::rsdac::study::row_chance 0.01]
} -result 0.669

test study-row-2 {no failing sample passes every row, all failing pass none} -body {
    list [::rsdac::study::row_chance 0.0] [::rsdac::study::row_chance 1.0] \
        [format %.4f [::rsdac::study::row_chance 0.5 2]]
} -result {1.0 0.0 0.2500}

test study-row-3 {a fraction outside 0 to 1 or a garbled count is refused} -body {
    list [lindex [refusal {::rsdac::study::row_chance 1.0001}] 0] \
        [lindex [refusal {::rsdac::study::row_chance -0.0001}] 0] \
        [lindex [refusal {::rsdac::study::row_chance x}] 0] \
        [lindex [refusal {::rsdac::study::row_chance 0.1 0}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED}}

test study-summary-1 {the worst DNL is the greatest and the worst H the least, both orders} -body {
    # One of two samples fails, so all 40 of a row pass with 0.5^40 = 9.09e-13
    set names {dnl_8 h_8_0.95 h_10_0.95}
    set first {0 0.3 7.9 9.4}
    set second {1 0.6 7.8 9.6}
    set result {}
    foreach rows [list [list $first $second] [list $second $first]] {
        set summary [::rsdac::study::summary $names $rows]
        lappend result [rounded [dict values $summary]]
    }
    set result
} -result [lrepeat 2 {2 0.6 0.6 0.6 0.5 9.09495e-13 7.85 7.8 0.0707107 9.5 9.4 0.141421}]

test study-summary-2 {a point without samples or with a garbled value is refused} -body {
    list [lindex [refusal {::rsdac::study::summary {dnl_8} {}}] 0] \
        [lindex [refusal {::rsdac::study::summary {dnl_8} {{0 0.2} {1 x}}}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED}}

test study-figures-1 {the nominal UN set is ideal at 8 bits} -body {
    # Ideal references give the Shannon limit up to the code range, 7.924 bits
    lassign [::rsdac::study::figures [::rsdac::weights::nominal un 8] 8 {8} {0.95}] dnl h
    list [expr {$dnl < 1e-9}] [format %.3f $h]
} -result {1 7.924}

test study-figures-2 {one search at 12 bits gives the 8-bit assemblies of a search at 8} -body {
    set sample [::rsdac::sample::components [::rsdac::weights::nominal un 8] 0.05 8 0]
    set weights [::rsdac::study::scale $sample 8]
    lassign [::rsdac::search::subset_sums $weights] sums order
    set assemblies [::rsdac::search::nearest $sums $order [::rsdac::search::targets 8 8]]
    set references [lmap number $assemblies {expr {[lindex $sums $number] / 256.0}}]
    lappend references 1.0
    set dnl [dict get [::rsdac::metrics::linearity $references 8 0.95] dnl_max]
    set h [lindex [::rsdac::metrics::entropy \
        [::rsdac::metrics::mean_square $references 8 0.95] 0.95] 0]
    lassign [::rsdac::study::figures $weights 8 {8 12} {0.95}] study_dnl study_h
    list [expr {$dnl == $study_dnl}] [expr {$h == $study_h}]
} -result {1 1}

test study-run-1 {a slice draws the same samples as the whole point} -body {
    set settings [::rsdac::study::settings bw8-27c]
    set whole [::rsdac::study::run $settings 0.05 8 0 3]
    set slice [::rsdac::study::run $settings 0.05 8 2 1]
    expr {[lindex $whole 2] eq [lindex $slice 0]}
} -result 1

test study-settings-1 {the 10-bit series run from N0 to N0 + 8 at both deltas} -body {
    set settings [::rsdac::study::settings un10]
    list [dict get $settings resolutions] [dict get $settings deltas]
} -result {{10 11 12 13 14 15 16 17 18} {1 0.95}}

test study-point-1 {a point file is read back as written} -body {
    set path [fresh point.txt]
    ::rsdac::study::write_point $path "rsdac study -step point" {series bw8-27c sigma 0.05 seed 8} \
        {dnl_8 h_8_0.95} {{0 0.25 7.9} {1 0.125 7.91}}
    lassign [::rsdac::study::read_point $path] point names rows
    list [dict get $point series] $names $rows
} -result {bw8-27c {dnl_8 h_8_0.95} {{0 0.25 7.9} {1 0.125 7.91}}}

test study-point-2 {a point file without its point line or with a short row is refused} -body {
    set bare [scratch_file bare.txt "# a file with no point line\nsample dnl_8\n0 0.1\n"]
    set short [scratch_file short.txt \
        "# a file with a short row\n# point series bw8-27c sigma 0.05 seed 8\nsample dnl_8 h_8_0.95\n0 0.1\n"]
    list [lindex [refusal {::rsdac::study::read_point $bare}] 0] \
        [lindex [refusal {::rsdac::study::read_point $short}] 0] \
        [lindex [refusal {::rsdac::study::read_point [fresh missing.txt]}] 0]
} -result {{RSDAC REFUSED} {RSDAC REFUSED} {RSDAC REFUSED}}

test study-merge-1 {two slices that hold the same sample are refused} -body {
    set folder [fresh twice]
    foreach name {slice0 slice1} {
        ::rsdac::study::write_point [file join $folder un10 $name.txt] "rsdac study" \
            {series un10 sigma 0.1 seed 8} {dnl_10} {{0 0.1}}
    }
    lindex [refusal {::rsdac::study::gather $folder}] 1
} -result {point un10 0.1 holds a sample index twice}

test study-command-1 {the command refuses unknown series, sigma and missing options} -body {
    set out [fresh refused.txt]
    list [lindex [run study -step point -series un9 -sigma 5 -seed 8 -samples 1 -out $out] 0] \
        [lindex [run study -step point -series un8-27c -sigma 0 -seed 8 -samples 1 -out $out] 0] \
        [lindex [run study -step point -series un8-27c -sigma 5 -samples 1 -out $out] 0] \
        [lindex [run study -step point -series un8-27c -sigma] 0] \
        [lindex [run study -step plot] 0] [file exists $out]
} -result {1 1 1 1 1 0}

test study-command-2 {the command writes a point that names its command} -body {
    set out [fresh bw.txt]
    lassign [run study -step point -series bw8-27c -sigma 5 -seed 8 -samples 2 -out $out] code
    set fh [open $out]
    set first [gets $fh]
    close $fh
    list $code $first
} -match glob -result {0 {# written by rsdac study -step point -series bw8-27c -sigma 5 *}}

# Worked by hand: with no failure in n, the upper bound p solves
# (1 - p)^n = 0.025, so p = 1 - 0.025^(1/n), 3.6882e-4 at n = 10,000.
test study-interval-1 {no failure in 10,000 has the upper bound worked by hand} -body {
    lassign [::rsdac::study::interval 0 10000] low high
    list $low [format %.6g $high] [format %.6g [expr {1 - 0.025 ** (1.0 / 10000)}]]
} -result {0.0 0.00036882 0.00036882}

# Poisson limits for three events, 0.619 and 8.767, divided by n
test study-interval-2 {three failures in 10,000 match the Poisson limits} -body {
    lassign [::rsdac::study::interval 3 10000] low high
    list [format %.3g [expr {$low * 10000}]] [format %.3g [expr {$high * 10000}]]
} -result {0.619 8.76}

test study-interval-3 {every sample failing has an upper bound of 1} -body {
    lassign [::rsdac::study::interval 5 5] low high
    list [expr {$low > 0.4 && $low < 0.6}] $high
} -result {1 1.0}

test study-interval-4 {more failures than samples, or a garbled count, are refused} -body {
    list [catch {::rsdac::study::interval 6 5}] [catch {::rsdac::study::interval x 5}]
} -result {1 1}

test study-tail-1 {a tail sample gives both criteria with codes and INL} -body {
    set settings [::rsdac::study::settings un8-tail]
    set names [::rsdac::study::columns 8 [dict get $settings resolutions] \
        [dict get $settings deltas] both]
    set row [lindex [::rsdac::study::run $settings 0.16 13 0 1] 0]
    list [llength $names] [expr {[llength $row] - 1}] [lrange $names 0 4]
} -result {9 9 {dnl_8_nearest code_8_nearest inl_8_nearest h_8_0.95_nearest dnl_8_dnl}}

test study-tail-2 {the least-DNL criterion never does worse than nearest} -body {
    set settings [::rsdac::study::settings un8-tail]
    set worse {}
    foreach row [::rsdac::study::run $settings 0.04 13 0 6] {
        if {[lindex $row 5] > [lindex $row 1] + 1e-9} {
            lappend worse [lindex $row 0]
        }
    }
    set worse
} -result {}

cleanupTests
