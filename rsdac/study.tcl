# Mismatch study

namespace eval ::rsdac::study {
    # Set the pass rule of the dnl_cal row
    variable dnl_limit 0.5
    variable row_samples 40
    variable delta 0.95

    # Name the series
    # A series is one grouping at one temperature. Its factor scales the 27 C
    # unit sigma, by 1.15 to 1.27 at -40 C and 0.87 to 0.91 at 85 C, because
    # gm/Id of the mirror moves with temperature.
    variable series {
        un8-27c       {grouping un bits 8 temperature 27 factor 1.00}
        un8-m40c-1.15 {grouping un bits 8 temperature -40 factor 1.15}
        un8-m40c-1.27 {grouping un bits 8 temperature -40 factor 1.27}
        un8-85c-0.91  {grouping un bits 8 temperature 85 factor 0.91}
        un8-85c-0.87  {grouping un bits 8 temperature 85 factor 0.87}
        hs8-27c       {grouping hs bits 8 temperature 27 factor 1.00}
        bw8-27c       {grouping bw bits 8 temperature 27 factor 1.00}
        un10          {grouping un bits 10 temperature 27 factor 1.00}
        hs10          {grouping hs bits 10 temperature 27 factor 1.00}
        un8-27c-dnl   {grouping un bits 8 temperature 27 factor 1.00 criterion dnl}
        un8-tail      {grouping un bits 8 temperature 27 factor 1.00 criterion both}
    }

    # Set the candidates of the least-DNL criterion
    variable candidates 4

    # Set the two-sided confidence of the failing fraction's interval
    variable confidence 0.95
}

# Check a list of finite numbers
proc ::rsdac::study::numbers {values what} {
    if {[llength $values] == 0} {
        ::rsdac::refuse "$what is empty"
    }
    foreach value $values {
        if {![regexp $::rsdac::files::number $value] || abs(double($value)) > 1e300} {
            ::rsdac::refuse "$what holds '$value', which is not a finite number"
        }
    }
}

# Check a whole number within a range
proc ::rsdac::study::whole {value what low high} {
    if {![string is entier -strict $value] || $value < $low || $value > $high} {
        ::rsdac::refuse "$what must be a whole number from $low to $high, not '$value'"
    }
    return [expr {$value + 0}]
}

# Give a series' settings
# The 8-bit series take H at 8, 10 and 12 bits over the central 95 %; the
# 10-bit series take H from N0 to N0 + 8 over the whole range and the
# central 95 %, as the paper's figures do.
proc ::rsdac::study::settings {name} {
    variable series
    if {![dict exists $series $name]} {
        ::rsdac::refuse "series '$name' is not known; the series are [join [dict keys $series] {, }]"
    }
    set settings [dict merge {criterion nearest} [dict get $series $name]]
    set bits [dict get $settings bits]
    if {[dict get $settings criterion] eq "both"} {
        dict set settings resolutions {8 10}
        dict set settings deltas {0.95}
    } elseif {$bits == 8} {
        dict set settings resolutions {8 10 12}
        dict set settings deltas {0.95}
    } else {
        set resolutions {}
        for {set resolution $bits} {$resolution <= $bits + 8} {incr resolution} {
            lappend resolutions $resolution
        }
        dict set settings resolutions $resolutions
        dict set settings deltas {1 0.95}
    }
    return $settings
}

# Scale a sample to the mean unit
# The weights then sum to 2^N0 - 1, which removes the gain error. A unit
# drawn far in the tail may be negative; it is kept as drawn.
proc ::rsdac::study::scale {weights bits} {
    numbers $weights "the sample"
    set bits [whole $bits "N0" 2 16]
    set total [tcl::mathop::+ {*}$weights]
    if {$total <= 0} {
        ::rsdac::refuse "the sample sums to $total, so it has no mean unit"
    }
    set full [expr {(1 << $bits) - 1.0}]
    return [lmap weight $weights {expr {$weight * $full / $total}}]
}

# Give a percentile by nearest rank
# The p-th percentile of n values is the ceil(p n)-th smallest, so the 99th
# of 1,000 samples is the 990th smallest, the eleventh largest.
proc ::rsdac::study::percentile {values fraction} {
    numbers $values "the list for the percentile"
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction > 1} {
        ::rsdac::refuse "the percentile's fraction must be above 0 and at most 1, not '$fraction'"
    }
    set sorted [lsort -real $values]
    set rank [expr {max(1, int(ceil($fraction * [llength $sorted] - 1e-9)))}]
    return [lindex $sorted [expr {$rank - 1}]]
}

# Give the fraction of samples that fail the DNL limit
# A sample fails when its |DNL| lies above the limit; one at the limit passes.
proc ::rsdac::study::failing {values {limit 0.5}} {
    numbers $values "the DNL list"
    set count 0
    foreach value $values {
        if {abs($value) > $limit} {
            incr count
        }
    }
    return [expr {double($count) / [llength $values]}]
}

# Give the chance that every sample of a row passes
# The failing fraction stands for the chance that one sample fails, and the
# samples of a row are independent, so all 40 pass with (1 - p)^40.
proc ::rsdac::study::row_chance {fraction {rows 40}} {
    if {![string is double -strict $fraction] || $fraction < 0 || $fraction > 1} {
        ::rsdac::refuse "the failing fraction must be from 0 to 1, not '$fraction'"
    }
    set rows [whole $rows "the row's sample count" 1 1000000]
    return [expr {(1.0 - $fraction) ** $rows}]
}

# Give the mean and spread of a list
proc ::rsdac::study::moments {values} {
    numbers $values "the list for the mean"
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set spread [expr {$count > 1 ? sqrt($square / ($count - 1)) : 0.0}]
    return [list $mean $spread]
}

# Name the columns of a sample's figures
# A series that compares both criteria gives, for each, the |DNL|, H at N0,
# the code of the worst step and the largest |INL|, then H at the finer
# resolutions, which come from the nearest references alone.
proc ::rsdac::study::columns {bits resolutions deltas {criterion nearest}} {
    if {$criterion eq "both"} {
        set result {}
        foreach name {nearest dnl} {
            lappend result dnl_${bits}_$name code_${bits}_$name inl_${bits}_$name \
                h_${bits}_[lindex $deltas 0]_$name
        }
        foreach resolution $resolutions {
            if {$resolution != $bits} {
                foreach delta $deltas {
                    lappend result h_${resolution}_$delta
                }
            }
        }
        return $result
    }
    set result [list dnl_$bits]
    foreach resolution $resolutions {
        foreach delta $deltas {
            lappend result h_${resolution}_$delta
        }
    }
    return $result
}

# Measure one sample
# Gives the calibrated |DNL| at N0 over the central 95 % and the normalised H
# at each resolution and delta, in the order of columns. The assemblies of
# every resolution come from one search at the finest, because a coarser
# target is exactly every 2^(Nk_max - Nk)-th target of the finest and the
# nearest sum of a target does not depend on the other targets. This saves
# a walk over the sorted sums for each further resolution. The dnl criterion
# replaces the N0-bit assemblies only; the finer tables keep the nearest.
proc ::rsdac::study::figures {weights bits resolutions deltas {criterion nearest}} {
    variable delta
    variable candidates
    set finest [tcl::mathfunc::max {*}$resolutions]
    lassign [::rsdac::search::subset_sums $weights] sums order
    set assemblies [::rsdac::search::nearest $sums $order [::rsdac::search::targets $bits $finest]]
    set full [expr {double(1 << $bits)}]

    # Form the references of each resolution
    set references {}
    foreach resolution [lsort -unique -integer [concat $bits $resolutions]] {
        set step [expr {1 << ($finest - $resolution)}]
        set list {}
        for {set code 0} {$code < (1 << $resolution)} {incr code} {
            lappend list [expr {[lindex $sums [lindex $assemblies [expr {$code * $step}]]] / $full}]
        }
        lappend list 1.0
        dict set references $resolution $list
    }

    # Form the least-DNL references at N0
    if {$criterion in {dnl both}} {
        set lists [::rsdac::search::candidates $sums $order \
            [::rsdac::search::targets $bits $bits] $candidates]
        lassign [::rsdac::metrics::central $bits $delta] low high
        set chosen [lindex [::rsdac::search::least_dnl $sums $lists $low $high] 0]
        set least [lmap number $chosen {expr {[lindex $sums $number] / $full}}]
        lappend least 1.0
    }

    # Measure the N0-bit table of each criterion
    set tables [dict create nearest [dict get $references $bits]]
    if {$criterion in {dnl both}} {
        dict set tables dnl $least
    }
    if {$criterion eq "dnl"} {
        dict set references $bits $least
    }
    if {$criterion eq "both"} {
        set result {}
        foreach name {nearest dnl} {
            set table [dict get $tables $name]
            set linearity [::rsdac::metrics::linearity $table $bits $delta]
            set error [::rsdac::metrics::mean_square $table $bits [lindex $deltas 0]]
            lappend result [dict get $linearity dnl_max] [dict get $linearity dnl_max_code] \
                [dict get $linearity inl_max] \
                [lindex [::rsdac::metrics::entropy $error [lindex $deltas 0]] 0]
        }
        foreach resolution $resolutions {
            if {$resolution == $bits} {
                continue
            }
            foreach range $deltas {
                set error [::rsdac::metrics::mean_square [dict get $references $resolution] \
                    $resolution $range]
                lappend result [lindex [::rsdac::metrics::entropy $error $range] 0]
            }
        }
        return $result
    }

    # Measure DNL and H
    set linearity [::rsdac::metrics::linearity [dict get $references $bits] $bits $delta]
    set result [list [dict get $linearity dnl_max]]
    foreach resolution $resolutions {
        foreach range $deltas {
            set error [::rsdac::metrics::mean_square [dict get $references $resolution] \
                $resolution $range]
            lappend result [lindex [::rsdac::metrics::entropy $error $range] 0]
        }
    }
    return $result
}

# Run the samples of one point
# Every sample draws from its own stream of the seed, so a point split into
# slices gives the same samples as the point run whole.
proc ::rsdac::study::run {settings sigma seed first count} {
    dict with settings {}
    set nominal [::rsdac::weights::nominal $grouping $bits]
    set rows {}
    for {set index $first} {$index < $first + $count} {incr index} {
        set sample [::rsdac::sample::components $nominal $sigma $seed $index]
        set weights [scale $sample $bits]
        lappend rows [list $index {*}[figures $weights $bits $resolutions $deltas $criterion]]
    }
    return $rows
}

# Sum up one point
# Takes the column names and the rows of every sample, each led by its
# index. The worst H is the least; the worst DNL is the greatest.
proc ::rsdac::study::summary {names rows} {
    variable dnl_limit
    variable row_samples
    if {[llength $rows] == 0} {
        ::rsdac::refuse "the point holds no sample"
    }
    set result [dict create samples [llength $rows]]
    foreach name $names {
        set column [expr {[lsearch -exact $names $name] + 1}]
        set values [lmap row $rows {lindex $row $column}]
        numbers $values "column $name"
        if {![string match dnl_* $name] && ![string match h_* $name]} {
            continue
        }
        if {[string match dnl_* $name]} {
            set fraction [failing $values $dnl_limit]
            dict set result dnl_worst [tcl::mathfunc::max {*}$values]
            dict set result dnl_p99 [percentile $values 0.99]
            dict set result dnl_p90 [percentile $values 0.90]
            dict set result failing $fraction
            dict set result row_chance [row_chance $fraction $row_samples]
        } else {
            lassign [moments $values] mean spread
            dict set result ${name}_mean $mean
            dict set result ${name}_worst [tcl::mathfunc::min {*}$values]
            dict set result ${name}_spread $spread
        }
    }
    return $result
}

# Write a text file whole
proc ::rsdac::study::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Write one point's samples
# The first line names the command, the second the point as a dict, the
# third the columns.
proc ::rsdac::study::write_point {path command point names rows} {
    set lines [list "# written by $command" "# point $point" [join [concat sample $names]]]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10g $value}]]
    }
    write_file $path [join $lines \n]\n
}

# Read one point's samples
proc ::rsdac::study::read_point {path} {
    if {![file isfile $path]} {
        ::rsdac::refuse "point file $path is missing"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set point [lindex $lines 1]
    if {[lindex $point 0] ne "#" || [lindex $point 1] ne "point"
        || [catch {dict size [lrange $point 2 end]}]} {
        ::rsdac::refuse "point file $path has no '# point' line"
    }
    set point [lrange $point 2 end]
    set header [lindex $lines 2]
    if {[lindex $header 0] ne "sample"} {
        ::rsdac::refuse "point file $path has no column line"
    }
    set rows [lmap line [lrange $lines 3 end] {split $line}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            ::rsdac::refuse "point file $path holds a row of [llength $row] values, not [llength $header]"
        }
    }
    return [list $point [lrange $header 1 end] $rows]
}

# Gather the points of every series
# Slices of one point are joined, and a sample index given twice is refused.
proc ::rsdac::study::gather {folder} {
    set points {}
    foreach path [lsort [glob -nocomplain -directory $folder */*.txt]] {
        lassign [read_point $path] point names rows
        set key [list [dict get $point series] [dict get $point sigma]]
        if {[dict exists $points $key]} {
            if {[dict get $points $key names] ne $names} {
                ::rsdac::refuse "$path has other columns than the rest of its point"
            }
            dict lappend points $key seeds [dict get $point seed]
            dict set points $key rows [concat [dict get $points $key rows] $rows]
        } else {
            dict set points $key [dict create point $point names $names rows $rows \
                seeds [list [dict get $point seed]]]
        }
    }
    dict for {key entry} $points {
        set indices [lmap row [dict get $entry rows] {lindex $row 0}]
        if {[llength [lsort -unique -integer $indices]] != [llength $indices]} {
            ::rsdac::refuse "point $key holds a sample index twice"
        }
    }
    return $points
}

# Write the table of an 8-bit series
proc ::rsdac::study::series_table {command name points} {
    set keys [lsort -command {apply {{a b} {
        expr {[lindex $a 1] < [lindex $b 1] ? -1 : [lindex $a 1] > [lindex $b 1]}
    }}} [lmap key [dict keys $points] {expr {[lindex $key 0] eq $name ? $key : [continue]}}]]
    if {[llength $keys] == 0} {
        return {}
    }
    set settings [settings $name]
    set bits [dict get $settings bits]
    set first [dict get $points [lindex $keys 0]]
    set seeds [lsort -unique -integer [concat {*}[lmap key $keys {dict get $points $key seeds}]]]
    set counts [lsort -unique -integer [lmap key $keys {llength [dict get $points $key rows]}]]

    # Head the table
    set lines [list "# written by $command" \
        "# series $name: grouping [dict get $settings grouping], N0 = $bits,\
            [dict get $settings temperature] C, unit sigma x [dict get $settings factor];\
            seed [join $seeds {, }]; [join $counts {, }] samples a point" \
        "# DNL at Nk = $bits and H over the central 95 %; row_chance = (1 - failing)^40"]
    set names [dict get $first names]
    set h_names [lrange $names 1 end]
    set columns {sigma_27c_pct sigma_m_pct samples dnl_worst dnl_p99 dnl_p90 failing row_chance}
    foreach h $h_names {
        lappend columns ${h}_mean ${h}_worst
    }
    lappend lines [join $columns]

    # Sum up each point
    foreach key $keys {
        set entry [dict get $points $key]
        set summary [summary [dict get $entry names] [dict get $entry rows]]
        set sigma [dict get $entry point sigma]
        set row [list [format %.4g [expr {$sigma * 100}]] \
            [format %.4g [expr {$sigma * [dict get $settings factor] * 100}]] \
            [dict get $summary samples]]
        foreach figure {dnl_worst dnl_p99 dnl_p90 failing row_chance} {
            lappend row [format %.6g [dict get $summary $figure]]
        }
        foreach h $h_names {
            lappend row [format %.6g [dict get $summary ${h}_mean]] \
                [format %.6g [dict get $summary ${h}_worst]]
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

# Give the binomial chance of at most k failures in n
# The terms are built from the first by their ratio, in logs, so that n of
# 10,000 or more neither overflows nor underflows.
proc ::rsdac::study::binomial_cdf {k n p} {
    if {$p <= 0.0} {
        return 1.0
    }
    if {$p >= 1.0} {
        return [expr {$k >= $n ? 1.0 : 0.0}]
    }
    set log_term [expr {$n * log(1.0 - $p)}]
    set total [expr {exp($log_term)}]
    for {set i 1} {$i <= $k} {incr i} {
        set log_term [expr {$log_term + log(double($n - $i + 1) / $i) + log($p / (1.0 - $p))}]
        set total [expr {$total + exp($log_term)}]
    }
    return [expr {min(1.0, $total)}]
}

# Give the exact interval of a failing fraction
# Clopper and Pearson's interval: the bounds are the fractions at which k or
# more, and k or fewer, failures in n each have the chance (1 - confidence)
# / 2. Each bound is found by bisection to 1e-12.
proc ::rsdac::study::interval {k n {confidence 0.95}} {
    set k [whole $k "the failing count" 0 1000000000]
    set n [whole $n "the sample count" 1 1000000000]
    if {$k > $n} {
        ::rsdac::refuse "the failing count $k exceeds the sample count $n"
    }
    set tail [expr {(1.0 - $confidence) / 2.0}]

    # Find the lower bound, where k or more failures have the tail's chance
    set lower 0.0
    if {$k > 0} {
        set low 0.0
        set high [expr {double($k) / $n}]
        while {$high - $low > 1e-12} {
            set middle [expr {($low + $high) / 2.0}]
            if {1.0 - [binomial_cdf [expr {$k - 1}] $n $middle] < $tail} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set lower $low
    }

    # Find the upper bound, where k or fewer failures have the tail's chance
    set upper 1.0
    if {$k < $n} {
        set low [expr {double($k) / $n}]
        set high 1.0
        while {$high - $low > 1e-12} {
            set middle [expr {($low + $high) / 2.0}]
            if {[binomial_cdf $k $n $middle] > $tail} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set upper $high
    }
    return [list $lower $upper]
}

# Write the table of the tail points
# One row a sigma and criterion: the failing count with its exact 95 %
# interval, the chance of a clean 40-sample row at the fraction and at its
# upper bound, the worst, 99.9th and 99th percentile |DNL|, the codes where
# the failing samples have their worst step, mean H at N0 and N0 + 2 and
# the worst |INL|.
proc ::rsdac::study::tail_table {command points} {
    variable dnl_limit
    variable row_samples
    variable confidence
    set keys [lsort -real -index 1 [lmap key [dict keys $points] {
        expr {[lindex $key 0] eq "un8-tail" ? $key : [continue]}
    }]]
    if {[llength $keys] == 0} {
        return {}
    }
    set seeds [lsort -unique -integer [concat {*}[lmap key $keys {dict get $points $key seeds}]]]
    set lines [list "# written by $command" \
        "# series un8-tail: UN, N0 = 8, 27 C; seed [join $seeds {, }]; DNL and INL at Nk = 8\
            over the central 95 %; interval exact (Clopper-Pearson) at $confidence" \
        [join {sigma_m_pct criterion samples failing failing_low failing_high row_chance\
            row_chance_low dnl_worst dnl_p999 dnl_p99 failing_codes h8_mean h10_mean inl_worst}]]
    foreach key $keys {
        set entry [dict get $points $key]
        set names [dict get $entry names]
        set rows [dict get $entry rows]
        set count [llength $rows]
        foreach name {nearest dnl} {
            set column [expr {[lsearch -exact $names dnl_8_$name] + 1}]
            set code_column [expr {[lsearch -exact $names code_8_$name] + 1}]
            set inl_column [expr {[lsearch -exact $names inl_8_$name] + 1}]
            set h8_column [expr {[lsearch -exact $names h_8_0.95_$name] + 1}]
            set h10_column [expr {[lsearch -exact $names h_10_0.95] + 1}]
            if {0 in [list $column $code_column $inl_column $h8_column $h10_column]} {
                ::rsdac::refuse "tail point $key lacks a column of criterion $name"
            }
            set values [lmap row $rows {lindex $row $column}]
            numbers $values "column dnl_8_$name"
            set failed 0
            set codes {}
            foreach row $rows {
                if {[lindex $row $column] > $dnl_limit} {
                    incr failed
                    dict incr codes [expr {int([lindex $row $code_column])}]
                }
            }
            lassign [interval $failed $count $confidence] low high
            set fraction [expr {double($failed) / $count}]
            set code_text [expr {[dict size $codes] ? [join [lmap {code n} [lsort -stride 2 \
                -integer -index 0 $codes] {expr {"$code:$n"}}] ,] : "-"}]
            lappend lines [join [list [format %.4g [expr {[dict get $entry point sigma] * 100}]] \
                $name $count $failed [format %.6g $low] [format %.6g $high] \
                [format %.6g [row_chance $fraction $row_samples]] \
                [format %.6g [row_chance $high $row_samples]] \
                [format %.6g [tcl::mathfunc::max {*}$values]] \
                [format %.6g [percentile $values 0.999]] [format %.6g [percentile $values 0.99]] \
                $code_text \
                [format %.6g [lindex [moments [lmap row $rows {lindex $row $h8_column}]] 0]] \
                [format %.6g [lindex [moments [lmap row $rows {lindex $row $h10_column}]] 0]] \
                [format %.6g [tcl::mathfunc::max {*}[lmap row $rows {lindex $row $inl_column}]]]]]
        }
    }
    return [join $lines \n]\n
}

# Write the table of the 10-bit series
# One row a resolution, with mean, spread and worst H of each series and delta.
proc ::rsdac::study::tenbit_table {command points} {
    set columns {nk}
    set series {}
    foreach name {hs10 un10} {
        set keys [lmap key [dict keys $points] {expr {[lindex $key 0] eq $name ? $key : [continue]}}]
        if {[llength $keys] != 1} {
            return {}
        }
        set entry [dict get $points [lindex $keys 0]]
        set summary [summary [dict get $entry names] [dict get $entry rows]]
        lappend series $name $entry $summary
    }

    # Head the table
    set lines [list "# written by $command"]
    foreach {name entry summary} $series {
        lappend lines "# $name: sigma [dict get $entry point sigma],\
            seed [join [lsort -unique [dict get $entry seeds]] {, }],\
            [dict get $summary samples] samples; H normalised, -log2 sqrt(12 M / delta^3)"
        foreach delta {1 0.95} {
            lappend columns ${name}_d${delta}_mean ${name}_d${delta}_spread ${name}_d${delta}_worst
        }
    }
    lappend lines [join $columns]

    # List each resolution
    set settings [settings un10]
    foreach resolution [dict get $settings resolutions] {
        set row [list $resolution]
        foreach {name entry summary} $series {
            foreach delta {1 0.95} {
                foreach figure {mean spread worst} {
                    lappend row [format %.6g [dict get $summary h_${resolution}_${delta}_$figure]]
                }
            }
        }
        lappend lines [join $row]
    }
    return [join $lines \n]\n
}

# Write the gnuplot script of the plots
# Each plot carries the command and seed of its run in its footer, because a
# PNG has no first line to name them.
proc ::rsdac::study::plot_script {command folder footer tenbit_footer} {
    set script [string map [list @COMMAND@ $command @DIR@ $folder @FOOTER@ $footer \
        @TENBIT@ $tenbit_footer] {# written by @COMMAND@
set terminal pngcairo size 800,520 font ",10"
set grid
set key top right
set xlabel "unit sigma_m (%)"
set label 1 "@FOOTER@" at screen 0.01, 0.015 font ",8"
set bmargin 5

# Plot the calibrated DNL of the UN set at 27 C
set output "@DIR@/un8-dnl.png"
set title "UN, N0 = 8, 27 C: calibrated |DNL| at Nk = 8, central 95 %"
set ylabel "|DNL| (LSB)"
set yrange [0:*]
plot "@DIR@/un8-27c.dat" using 2:4 with linespoints title "worst", \
     "" using 2:5 with linespoints title "99th percentile", \
     "" using 2:6 with linespoints title "90th percentile", \
     0.5 with lines dashtype 2 linecolor "black" title "limit 0.5 LSB"

# Plot the failing fraction at every temperature
$review << EOD
3 8
4 8
5 8
7 0.8
10 0
11 0
12 0
13 0
14 0
15 0
EOD
$second << EOD
10 0.7
11 0.2
12 0
16 0
20 0
24 0
EOD
set output "@DIR@/un8-failing.png"
set title "UN, N0 = 8: samples with calibrated |DNL| above 0.5 LSB"
set ylabel "failing samples (%)"
set xrange [0:26]
plot "@DIR@/un8-27c.dat" using 2:($7*100) with linespoints title "27 C", \
     "@DIR@/un8-m40c-1.15.dat" using 2:($7*100) with linespoints title "-40 C, x 1.15", \
     "@DIR@/un8-m40c-1.27.dat" using 2:($7*100) with linespoints title "-40 C, x 1.27", \
     "@DIR@/un8-85c-0.91.dat" using 2:($7*100) with linespoints title "85 C, x 0.91", \
     "@DIR@/un8-85c-0.87.dat" using 2:($7*100) with linespoints title "85 C, x 0.87", \
     $review using 1:2 with points pointtype 7 pointsize 1.5 linecolor "black" \
        title "review, 1,000 a point", \
     $second using 1:2 with points pointtype 6 pointsize 1.5 linecolor "black" \
        title "second implementation, 600 a point"
set xrange [*:*]

# Plot the chance of a clean row against the 27 C sigma
set output "@DIR@/un8-row.png"
set title "UN, N0 = 8: chance that all 40 samples of a row pass, (1 - p_{fail})^{40}"
set xlabel "unit sigma_m at 27 C (%)"
set ylabel "chance"
set yrange [0:1.05]
set key bottom right
plot "@DIR@/un8-27c.dat" using 1:8 with linespoints title "27 C", \
     "@DIR@/un8-m40c-1.15.dat" using 1:8 with linespoints title "-40 C, x 1.15", \
     "@DIR@/un8-m40c-1.27.dat" using 1:8 with linespoints title "-40 C, x 1.27", \
     "@DIR@/un8-85c-0.91.dat" using 1:8 with linespoints title "85 C, x 0.91", \
     "@DIR@/un8-85c-0.87.dat" using 1:8 with linespoints title "85 C, x 0.87"
set xlabel "unit sigma_m (%)"
set key top right

# Plot H of the UN set at 27 C
set output "@DIR@/un8-entropy.png"
set title "UN, N0 = 8, 27 C: H over the central 95 %, mean and worst"
set ylabel "H (bits)"
set yrange [*:*]
set key bottom right
plot "@DIR@/un8-27c.dat" using 2:9 with linespoints linecolor 1 title "H(8) mean", \
     "" using 2:10 with lines dashtype 2 linecolor 1 title "H(8) worst", \
     "" using 2:11 with linespoints linecolor 2 title "H(10) mean", \
     "" using 2:12 with lines dashtype 2 linecolor 2 title "H(10) worst", \
     "" using 2:13 with linespoints linecolor 3 title "H(12) mean", \
     "" using 2:14 with lines dashtype 2 linecolor 3 title "H(12) worst", \
     "@DIR@/un8-m40c-1.27.dat" using 2:13 with points pointtype 6 linecolor 3 \
        title "H(12) mean, -40 C series"
set key top right

# Compare the groupings
set xrange [0:20]
set output "@DIR@/groupings-dnl.png"
set title "N0 = 8, 27 C: worst calibrated |DNL| by grouping"
set ylabel "worst |DNL| (LSB)"
set logscale y
plot "@DIR@/bw8-27c.dat" using 2:4 with linespoints title "BW", \
     "@DIR@/hs8-27c.dat" using 2:4 with linespoints title "HS", \
     "@DIR@/un8-27c.dat" using 2:4 with linespoints title "UN", \
     0.5 with lines dashtype 2 linecolor "black" title "limit 0.5 LSB"
unset logscale y

set output "@DIR@/groupings-entropy.png"
set title "N0 = 8, 27 C: mean H by grouping, central 95 %"
set ylabel "mean H (bits)"
set key at graph 0.98, graph 0.56 right top
plot "@DIR@/bw8-27c.dat" using 2:13 with linespoints linecolor 1 title "BW, H(12)", \
     "@DIR@/hs8-27c.dat" using 2:13 with linespoints linecolor 2 title "HS, H(12)", \
     "@DIR@/un8-27c.dat" using 2:13 with linespoints linecolor 3 title "UN, H(12)", \
     "@DIR@/bw8-27c.dat" using 2:11 with lines dashtype 2 linecolor 1 title "BW, H(10)", \
     "@DIR@/hs8-27c.dat" using 2:11 with lines dashtype 2 linecolor 2 title "HS, H(10)", \
     "@DIR@/un8-27c.dat" using 2:11 with lines dashtype 2 linecolor 3 title "UN, H(10)"
set key top right
set xrange [*:*]

# Plot the paper's 10-bit case
set output "@DIR@/tenbit.png"
set title "N0 = 10, unit sigma_m 10 %: mean H against the target resolution"
set label 1 "@TENBIT@"
set xlabel "target resolution Nk (bits)"
set ylabel "mean H (bits)"
set key top left
set xrange [9.5:18.5]
plot "@DIR@/tenbit.dat" using 1:2 with linespoints linecolor 1 title "HS, delta 1", \
     "" using 1:5 with linespoints linecolor 1 dashtype 2 title "HS, delta 0.95", \
     "" using 1:8 with linespoints linecolor 2 title "UN, delta 1", \
     "" using 1:11 with linespoints linecolor 2 dashtype 2 title "UN, delta 0.95", \
     x with lines linecolor "black" dashtype 3 title "Shannon limit, delta 1", \
     x + log(0.95) / log(2) with lines linecolor "gray50" dashtype 3 \
        title "Shannon limit, delta 0.95"
}]
    return $script
}

# Merge the points into tables and the plot script
proc ::rsdac::study::merge {folder out script command} {
    set points [gather $folder]
    if {[dict size $points] == 0} {
        ::rsdac::refuse "no point files lie in $folder"
    }
    variable series

    # Write the 8-bit tables
    set written {}
    set seeds {}
    set counts {}
    foreach name [dict keys $series] {
        if {[dict get [settings $name] bits] != 8 || [dict get [settings $name] criterion] eq "both"} {
            continue
        }
        set text [series_table $command $name $points]
        if {$text eq ""} {
            puts "rsdac study: series $name has no points, so no table"
            continue
        }
        write_file [file join $out $name.dat] $text
        lappend written [file join $out $name.dat]
    }
    dict for {key entry} $points {
        if {[dict get [settings [lindex $key 0]] bits] == 8
                && [dict get [settings [lindex $key 0]] criterion] ne "both"} {
            lappend seeds {*}[dict get $entry seeds]
            lappend counts [llength [dict get $entry rows]]
        }
    }

    # Write the tail table
    set text [tail_table $command $points]
    if {$text ne ""} {
        write_file [file join $out tail.dat] $text
        lappend written [file join $out tail.dat]
    }

    # Write the 10-bit table
    set text [tenbit_table $command $points]
    set tenbit_footer ""
    if {$text ne ""} {
        write_file [file join $out tenbit.dat] $text
        lappend written [file join $out tenbit.dat]
        set tenbit_footer "make study: rsdac study -step point -series un10, hs10 -sigma 10"
        foreach name {hs10 un10} {
            set key [lsearch -inline -index 0 [dict keys $points] $name]
            set entry [dict get $points $key]
            append tenbit_footer ", $name -seed [lindex [dict get $entry seeds] 0]\
                [llength [dict get $entry rows]] samples"
        }
    } else {
        puts "rsdac study: the 10-bit series are not both there, so no 10-bit table"
    }

    # Write the plot script
    set footer "make study: rsdac study -step point -seed\
        [join [lsort -unique -integer $seeds] {, }] -samples\
        [join [lsort -unique -integer $counts] {, }] for each series and sigma"
    write_file $script [plot_script $command $out $footer $tenbit_footer]
    lappend written $script
    return $written
}

# Check a sigma given in percent
proc ::rsdac::study::percent {value} {
    if {![string is double -strict $value] || $value <= 0 || $value > 50} {
        ::rsdac::refuse "-sigma is the 27 C unit sigma in percent, above 0 and at most 50,\
            not '$value'"
    }
    return [expr {$value / 100.0}]
}

# Give the options of each step of the study command
# Each entry holds the required names, the optional names with defaults and
# a line of help on every name.
proc ::rsdac::study::step_options {step} {
    set about {
        step    "point runs one point of a series, merge gathers the points into tables"
        series  "the series of the point, such as un8-27c"
        sigma   "the 27 C unit sigma in percent"
        seed    "the seed of the sample draw"
        samples "the number of samples of the point"
        first   "the index of the point's first sample"
        in      "the folder of point files"
        script  "the gnuplot script to write"
    }
    switch -- $step {
        point {
            dict set about out "the point file to write"
            return [list {step series sigma seed samples out} {first 0} $about]
        }
        merge {
            dict set about out "the folder of the tables and plots"
            return [list {step in out script} {} $about]
        }
    }
}

# Run the study command
proc ::rsdac::study::command {arguments} {
    set command [join [concat "rsdac study" $arguments]]
    set index [lsearch -exact $arguments -step]
    set step [expr {$index >= 0 && $index % 2 == 0 ? [lindex $arguments $index+1] : ""}]

    # Give the help of both steps when no step is named
    if {$step eq "" && [lsearch -exact $arguments -help] >= 0} {
        set text {}
        foreach name {point merge} {
            lassign [step_options $name] required optional about
            lappend text "-step $name:" [::rsdac::help $required $optional $about]
        }
        return -code error -errorcode {RSDAC HELP} [join $text \n]
    }
    switch -- $step {
        point {
            set opts [::rsdac::options $arguments {*}[step_options point]]
            set settings [settings [dict get $opts series]]
            set sigma [percent [dict get $opts sigma]]
            set seed [whole [dict get $opts seed] "-seed" 0 2147483647]
            set first [whole [dict get $opts first] "-first" 0 2147483647]
            set count [whole [dict get $opts samples] "-samples" 1 1000000]
            point $command [dict get $opts series] $settings $sigma $seed $first $count \
                [dict get $opts out]
        }
        merge {
            set opts [::rsdac::options $arguments {*}[step_options merge]]
            foreach path [merge [dict get $opts in] [dict get $opts out] \
                    [dict get $opts script] $command] {
                puts "rsdac study: wrote $path"
            }
        }
        default {
            ::rsdac::refuse "-step must be point or merge, not '$step'"
        }
    }
}

# Run one point and write its samples
# Reports its progress every tenth of the samples.
proc ::rsdac::study::point {command name settings sigma seed first count out} {
    set actual [expr {$sigma * [dict get $settings factor]}]
    set label [format "%s at %.4g %%" $name [expr {$sigma * 100}]]
    puts "rsdac study: $label: samples $first to [expr {$first + $count - 1}],\
        unit sigma [format %.4g [expr {$actual * 100}]] %"
    set start [clock milliseconds]
    set rows {}
    set tenth [expr {max(1, $count / 10)}]
    for {set done 0} {$done < $count} {incr done $tenth} {
        set part [expr {min($tenth, $count - $done)}]
        lappend rows {*}[run $settings $actual $seed [expr {$first + $done}] $part]
        puts "rsdac study: $label: [expr {$done + $part}] of $count"
        flush stdout
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Write the samples
    set point [dict create series $name grouping [dict get $settings grouping] \
        bits [dict get $settings bits] temperature [dict get $settings temperature] \
        factor [dict get $settings factor] criterion [dict get $settings criterion] \
        sigma $sigma sigma_m $actual seed $seed first $first count $count seconds $seconds]
    set names [columns [dict get $settings bits] [dict get $settings resolutions] \
        [dict get $settings deltas] [dict get $settings criterion]]
    write_point $out $command $point $names $rows
    puts "rsdac study: $label: wrote $out in $seconds s"
}

# Run the search benchmark
# The exact branch and bound runs on every stride-th target of Nk = N0 + 8,
# the numpy search on all of them, both on the same sample. The Tcl sorted
# subset sums run on all of them too, as the fast reference.
proc ::rsdac::study::bench_command {arguments} {
    set command [join [concat "rsdac bench-search" $arguments]]
    set opts [::rsdac::options $arguments {seed sigma stride work out} {python python3} {
        seed   "the seed of the 10-bit UN sample"
        sigma  "the unit sigma in percent"
        stride "the exact search takes every stride-th target"
        work   "the folder for the weights and the searches' results"
        out    "the report file to write"
        python "the Python with numpy that runs the numpy search"
    }]
    set seed [whole [dict get $opts seed] "-seed" 0 2147483647]
    set sigma [percent [dict get $opts sigma]]
    set stride [whole [dict get $opts stride] "-stride" 1 262144]
    set work [dict get $opts work]
    set bits 10
    set resolution 18

    # Draw the sample and pass its weights on
    set nominal [::rsdac::weights::nominal un $bits]
    set weights [scale [::rsdac::sample::components $nominal $sigma $seed 0] $bits]
    set weights_path [file join $work weights.txt]
    write_file $weights_path "# written by $command\nbits $bits\ngrouping un\nresolution\
        $resolution\n[join [lmap weight $weights {format %.17g $weight}] \n]\n"
    set targets [::rsdac::search::targets $bits $resolution]
    set chosen {}
    set codes {}
    for {set code 0} {$code < [llength $targets]} {incr code $stride} {
        lappend codes $code
        lappend chosen [lindex $targets $code]
    }
    puts "rsdac bench-search: UN N0 = $bits, seed $seed, sigma [expr {$sigma * 100}] %,\
        [llength $chosen] of [llength $targets] targets for the exact search"

    # Time the exact search
    set start [clock microseconds]
    set exact [::rsdac::search::exact $weights $chosen]
    set exact_seconds [expr {([clock microseconds] - $start) / 1e6}]
    puts "rsdac bench-search: exact search took $exact_seconds s"
    set lines [list "# written by $command"]
    foreach code $codes assembly $exact {
        lappend lines "$code $assembly"
    }
    set exact_path [file join $work exact.txt]
    write_file $exact_path [join $lines \n]\n

    # Time the sorted subset sums
    set start [clock microseconds]
    lassign [::rsdac::search::subset_sums $weights] sums order
    set nearest [::rsdac::search::nearest $sums $order $targets]
    set nearest_seconds [expr {([clock microseconds] - $start) / 1e6}]
    puts "rsdac bench-search: sorted subset sums in Tcl took $nearest_seconds s"

    # Run the numpy search
    set script [file join $::rsdac::root tests check bench_search.py]
    set output [exec [dict get $opts python] $script $weights_path $exact_path 2>@stderr]
    set numpy {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set numpy $name $value
        } else {
            puts $line
        }
    }
    foreach name {numpy_seconds checked equal_error identical worst_difference} {
        if {![dict exists $numpy $name]} {
            ::rsdac::refuse "the numpy search printed no $name"
        }
    }

    # Report the times and their ratio
    set all [expr {$exact_seconds * [llength $targets] / [llength $chosen]}]
    set report [list "# written by $command" \
        "grouping = un" "bits = $bits" "resolution = $resolution" \
        "sigma = $sigma" "seed = $seed" "targets = [llength $targets]" \
        "exact_targets = [llength $chosen]" \
        [format "exact_seconds = %.3f" $exact_seconds] \
        [format "exact_seconds_all = %.1f" $all] \
        "exact_seconds_all_is = [expr {$stride == 1 ? "measured" : "extrapolated by $stride"}]" \
        [format "tcl_sorted_sums_seconds = %.3f" $nearest_seconds] \
        [format "numpy_seconds = %.4f" [dict get $numpy numpy_seconds]] \
        [format "ratio_exact_to_numpy = %.0f" [expr {$all / [dict get $numpy numpy_seconds]}]] \
        [format "ratio_tcl_sorted_sums_to_numpy = %.0f" \
            [expr {$nearest_seconds / [dict get $numpy numpy_seconds]}]] \
        "checked = [dict get $numpy checked]" \
        "equal_error = [dict get $numpy equal_error]" \
        "identical = [dict get $numpy identical]" \
        "worst_difference = [dict get $numpy worst_difference]"]
    write_file [dict get $opts out] [join $report \n]\n
    puts [join [lrange $report 1 end] \n]
    if {[dict get $numpy equal_error] != [dict get $numpy checked]} {
        ::rsdac::refuse "the exact search and numpy differ in error on\
            [expr {[dict get $numpy checked] - [dict get $numpy equal_error]}] targets"
    }
}
