# Unit sizing

namespace eval ::rsdac::size {
    # Student t at 97.5 % by degrees of freedom, for 95 % confidence
    variable student {
        1 12.706 2 4.303 3 3.182 4 2.776 5 2.571 6 2.447 7 2.365 8 2.306 9 2.262
        10 2.228 11 2.201 12 2.179 13 2.160 14 2.145 15 2.131 16 2.120 17 2.110
        18 2.101 19 2.093 20 2.086 25 2.060 30 2.042
    }
    variable columns {temp w l devices mean_na sigma_pct gm_id vg seed}
    variable mim_columns {temp w l plates mean_ff sigma_pct seed}

    # Bound the MIM fit's distance from the kit's own expression
    variable hand_tolerance_pct 5

    # Draw the kit's MIM expression beside the fit
    # sw_mm_cmim of the kit's global models in percent um, and sw_cap_mim_dw
    # of its typical MIM parameters in um.
    variable kit_mim {0.47 0.15}
}

# Give the t quantile for a count of degrees of freedom
# Past the table's last entry the 30-degree value serves, which errs wide.
proc ::rsdac::size::quantile {freedom} {
    variable student
    set result 12.706
    foreach {count value} $student {
        if {$count <= $freedom} {
            set result $value
        }
    }
    return $result
}

# Read a Pelgrom data file
proc ::rsdac::size::read {path} {
    variable columns
    set points {}
    foreach {number line} [::rsdac::files::lines $path Pelgrom] {
        if {[llength $line] != [llength $columns]} {
            ::rsdac::refuse "$path line $number: expected [llength $columns] fields, found '$line'"
        }
        foreach value $line {
            if {![regexp $::rsdac::files::number $value]} {
                ::rsdac::refuse "$path line $number: '$value' is not a number"
            }
        }
        set point [dict create]
        foreach name $columns value $line {
            dict set point $name $value
        }
        if {[dict get $point sigma_pct] <= 0 || [dict get $point w] <= 0
            || [dict get $point l] <= 0 || [dict get $point gm_id] <= 0} {
            ::rsdac::refuse "$path line $number: sizes, spread and gm/Id must be above zero"
        }
        lappend points $point
    }
    return $points
}

# Fit the mismatch at one temperature
# The plain fit takes sigma(I)/I = A / sqrt(W L) as a mean in log terms. The
# split fit takes (sigma^2 W L) = (gm/Id)^2 A_Vt^2 + A_beta^2 by least squares,
# since gm/Id falls with L and the plain A drifts with it.
proc ::rsdac::size::fit {points temp} {
    set chosen {}
    set sizes {}
    foreach point $points {
        set size [list [dict get $point w] [dict get $point l]]
        if {$size ni $sizes} {
            lappend sizes $size
        }
        if {[dict get $point temp] == $temp} {
            lappend chosen $point
        }
    }
    set found [lmap point $chosen {list [dict get $point w] [dict get $point l]}]
    foreach size $sizes {
        if {$size ni $found} {
            ::rsdac::refuse "the data lack W/L [join $size /] at $temp C"
        }
    }
    set count [llength $chosen]
    if {$count < 2} {
        ::rsdac::refuse "a fit at $temp C needs two sizes or more, not $count"
    }

    # Fit the plain coefficient
    set logs {}
    set areas {}
    foreach point $chosen {
        set area [expr {[dict get $point w] * [dict get $point l]}]
        lappend areas $area
        lappend logs [expr {log([dict get $point sigma_pct] * sqrt($area))}]
    }
    lassign [::rsdac::study::moments $logs] mean_log deviation
    set half [expr {[quantile [expr {$count - 1}]] * $deviation / sqrt($count)}]
    set coefficient [expr {exp($mean_log)}]

    # Fit the Vt and beta terms
    lassign [regress [lmap point $chosen {expr {[dict get $point gm_id] ** 2}}] \
        [lmap point $chosen area $areas {expr {([dict get $point sigma_pct] / 100.0) ** 2 * $area}}]] \
        slope intercept slope_error intercept_error
    set t [quantile [expr {$count - 2}]]
    set resolved [expr {$count > 2 && $intercept - $t * $intercept_error > 0}]

    # Drop an unresolved beta term
    # An intercept whose confidence reaches zero is noise, so the Vt term is
    # fitted alone through the origin.
    if {!$resolved} {
        set sum_xy 0.0
        set sum_xx 0.0
        set xs {}
        set ys {}
        foreach point $chosen area $areas {
            set x [expr {[dict get $point gm_id] ** 2}]
            set y [expr {([dict get $point sigma_pct] / 100.0) ** 2 * $area}]
            set sum_xy [expr {$sum_xy + $x * $y}]
            set sum_xx [expr {$sum_xx + $x * $x}]
            lappend xs $x
            lappend ys $y
        }
        set slope [expr {$sum_xy / $sum_xx}]
        set intercept 0.0
        set residual 0.0
        foreach x $xs y $ys {
            set residual [expr {$residual + ($y - $slope * $x) ** 2}]
        }
        set slope_error [expr {sqrt($residual / ($count - 1) / $sum_xx)}]
        set t [quantile [expr {$count - 1}]]
    }

    return [dict create temp $temp sizes $count \
        smallest_area_um2 [tcl::mathfunc::min {*}$areas] largest_area_um2 [tcl::mathfunc::max {*}$areas] \
        a_pct_um $coefficient a_low_pct_um [expr {$coefficient * exp(-$half)}] \
        a_high_pct_um [expr {$coefficient * exp($half)}] \
        a_vt_mv_um [expr {1000 * sqrt(max($slope, 0.0))}] \
        a_vt_error_mv_um [expr {$slope > 0 ? 1000 * $t * $slope_error / (2 * sqrt($slope)) : 0.0}] \
        a_beta_pct_um [expr {100 * sqrt(max($intercept, 0.0))}] \
        beta_resolved $resolved gm_id [lmap point $chosen {list [dict get $point w] \
            [dict get $point l] [dict get $point gm_id]}] \
        slope $slope intercept $intercept]
}

# Fit a straight line by least squares
# Gives slope, intercept and their standard errors.
proc ::rsdac::size::regress {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        return [list 0.0 $mean_y 0.0 0.0]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    if {$count < 3} {
        return [list $slope $intercept 0.0 0.0]
    }
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $intercept - $slope * $x) ** 2}]
    }
    set variance [expr {$residual / ($count - 2)}]
    set slope_error [expr {sqrt($variance / $sxx)}]
    set intercept_error [expr {sqrt($variance * (1.0 / $count + $mean_x ** 2 / $sxx))}]
    return [list $slope $intercept $slope_error $intercept_error]
}

# Predict the spread of one size
# gm/Id is interpolated in log L between the measured lengths at this W.
proc ::rsdac::size::predict {fit w l} {
    set lengths {}
    foreach entry [dict get $fit gm_id] {
        lassign $entry entry_w entry_l value
        if {abs($entry_w - $w) < 1e-9} {
            lappend lengths [list $entry_l $value]
        }
    }
    if {[llength $lengths] < 2} {
        ::rsdac::refuse "the data hold fewer than two lengths at W = $w um"
    }
    set lengths [lsort -real -index 0 $lengths]
    set first [lindex $lengths 0 0]
    set last [lindex $lengths end 0]
    if {$l < $first - 1e-9 || $l > $last + 1e-9} {
        ::rsdac::refuse "L = $l um lies outside the data's $first um to $last um at W = $w um"
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        lassign $low low_l low_value
        lassign $high high_l high_value
        if {$l <= $high_l + 1e-9} {
            set part [expr {log($l / $low_l) / log($high_l / $low_l)}]
            set gm_id [expr {$low_value + $part * ($high_value - $low_value)}]
            break
        }
    }
    set squared [expr {$gm_id ** 2 * [dict get $fit slope] + max([dict get $fit intercept], 0.0)}]
    return [expr {100 * sqrt($squared / ($w * $l))}]
}

# Choose the unit's W/L for a target spread
# W is held, and L is the shortest on a 0.01 um grid whose predicted spread
# is at most the target.
proc ::rsdac::size::choose {fit target width most} {
    set least [dict get $::rsdac::netlist::kits sky130 nfet_01v8_lvt wmin]
    if {![string is double -strict $width] || $width < $least - 1e-9} {
        ::rsdac::refuse "W = $width um is below the nfet_01v8_lvt minimum of $least um"
    }
    if {![string is double -strict $target] || $target <= 0 || $target >= 1} {
        ::rsdac::refuse "the target must be a fraction between 0 and 1, not '$target'"
    }
    set goal [expr {$target * 100}]
    set lengths [lsort -real [lmap entry [dict get $fit gm_id] {
        if {abs([lindex $entry 0] - $width) > 1e-9} continue
        lindex $entry 1
    }]]
    if {[llength $lengths] < 2} {
        ::rsdac::refuse "the data hold fewer than two lengths at W = $width um"
    }

    # Step L up the grid
    set l [expr {ceil([lindex $lengths 0] * 100 - 1e-6) / 100.0}]
    set last [lindex $lengths end]
    if {[predict $fit $width $l] <= $goal} {
        ::rsdac::refuse "the target $goal % needs L below the data's shortest, $l um"
    }
    while {[predict $fit $width $l] > $goal} {
        set l [expr {round($l * 100 + 1) / 100.0}]
        if {$l > $last + 1e-9} {
            ::rsdac::refuse "the target $goal % needs L above the data's longest, $last um"
        }
    }
    set area [expr {$width * $l}]
    if {$area > $most + 1e-9} {
        ::rsdac::refuse "W/L $width/$l needs $area um2 of gate, over the unit's $most um2"
    }
    set predicted [predict $fit $width $l]
    set relative [expr {[dict get $fit a_vt_error_mv_um] / [dict get $fit a_vt_mv_um]}]
    return [dict create chosen_w $width chosen_l $l predicted_sigma_pct $predicted \
        predicted_low_pct [expr {$predicted * (1 - $relative)}] \
        predicted_high_pct [expr {$predicted * (1 + $relative)}] gate_area_um2 $area]
}

# Check a fresh Monte Carlo of the chosen size
# The band is the fit's 95 % confidence widened by twice the sampling error of
# the fresh spread, sigma / sqrt(2 (N - 1)).
proc ::rsdac::size::check {points temp choice} {
    foreach point $points {
        if {[dict get $point temp] == $temp
            && abs([dict get $point w] - [dict get $choice chosen_w]) < 1e-9
            && abs([dict get $point l] - [dict get $choice chosen_l]) < 1e-9} {
            set measured [dict get $point sigma_pct]
            set sampling [expr {2 * $measured / sqrt(2.0 * ([dict get $point devices] - 1))}]
            set low [expr {[dict get $choice predicted_low_pct] - $sampling}]
            set high [expr {[dict get $choice predicted_high_pct] + $sampling}]
            if {$measured < $low || $measured > $high} {
                ::rsdac::refuse [format "the fresh Monte Carlo gives %.2f %%, outside the\
                    fit's %.2f %% to %.2f %%" $measured $low $high]
            }
            return [dict create check_sigma_pct $measured check_low_pct $low check_high_pct $high]
        }
    }
    ::rsdac::refuse "the check data hold no run of\
        [dict get $choice chosen_w]/[dict get $choice chosen_l] at $temp C"
}

# Read a MIM Pelgrom data file
# The MIM fit takes square plates, whose side sets both W and L.
proc ::rsdac::size::read_mim {path} {
    variable mim_columns
    set points {}
    foreach {number line} [::rsdac::files::lines $path "MIM Pelgrom"] {
        if {[llength $line] != [llength $mim_columns]} {
            ::rsdac::refuse "$path line $number: expected [llength $mim_columns] fields,\
                found '$line'"
        }
        foreach value $line {
            if {![regexp $::rsdac::files::number $value]} {
                ::rsdac::refuse "$path line $number: '$value' is not a number"
            }
        }
        set point [dict create]
        foreach name $mim_columns value $line {
            dict set point $name $value
        }
        foreach name {w l plates mean_ff sigma_pct} {
            if {[dict get $point $name] <= 0} {
                ::rsdac::refuse "$path line $number: sizes, count, capacitance and spread\
                    must be above zero"
            }
        }
        if {abs([dict get $point w] - [dict get $point l]) > 1e-9} {
            ::rsdac::refuse "$path line $number: the MIM fit takes square plates, not\
                [dict get $point w]/[dict get $point l]"
        }
        lappend points $point
    }
    return $points
}

# Fit a straight line by weighted least squares
# Gives slope, intercept, their standard errors and their covariance.
proc ::rsdac::size::weighted {xs ys weights} {
    set sum 0.0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys weight $weights {
        set sum [expr {$sum + $weight}]
        set sum_x [expr {$sum_x + $weight * $x}]
        set sum_y [expr {$sum_y + $weight * $y}]
        set sum_xx [expr {$sum_xx + $weight * $x * $x}]
        set sum_xy [expr {$sum_xy + $weight * $x * $y}]
    }
    set determinant [expr {$sum * $sum_xx - $sum_x ** 2}]
    if {$determinant <= 0} {
        ::rsdac::refuse "a line needs two different sizes or more"
    }
    set slope [expr {($sum * $sum_xy - $sum_x * $sum_y) / $determinant}]
    set intercept [expr {($sum_xx * $sum_y - $sum_x * $sum_xy) / $determinant}]
    set count [llength $xs]
    if {$count < 3} {
        return [list $slope $intercept 0.0 0.0 0.0]
    }
    set residual 0.0
    foreach x $xs y $ys weight $weights {
        set residual [expr {$residual + $weight * ($y - $intercept - $slope * $x) ** 2}]
    }
    set variance [expr {$residual / ($count - 2)}]
    return [list $slope $intercept [expr {sqrt($variance * $sum / $determinant)}] \
        [expr {sqrt($variance * $sum_xx / $determinant)}] \
        [expr {-$variance * $sum_x / $determinant}]]
}

# Fit the MIM mismatch at one temperature
# The kit grows each drawn side by an edge term before it takes the area, so
# sigma(C)/C = A / (s + d) for a square of side s, and 1 / sigma is a straight
# line in s. The line is fitted on relative residuals, since every size has
# the same relative sampling error. The plain form A / sqrt(W L) is given
# beside it as a mean in log terms, as for the unit.
proc ::rsdac::size::fit_mim {points temp} {
    set chosen {}
    foreach point $points {
        if {[dict get $point temp] == $temp} {
            lappend chosen $point
        }
    }
    set sides [lsort -real -unique [lmap point $chosen {dict get $point w}]]
    if {[llength $sides] != [llength $chosen]} {
        ::rsdac::refuse "the data hold one side twice at $temp C"
    }
    set count [llength $chosen]
    if {$count < 2} {
        ::rsdac::refuse "a MIM fit at $temp C needs two sizes or more, not $count"
    }

    # Fit the edge form
    set xs [lmap point $chosen {dict get $point w}]
    set ys [lmap point $chosen {expr {1.0 / [dict get $point sigma_pct]}}]
    lassign [weighted $xs $ys [lmap y $ys {expr {1.0 / $y ** 2}}]] \
        slope intercept slope_error intercept_error covariance
    if {$slope <= 0} {
        ::rsdac::refuse "the spread does not fall with the plate's side at $temp C"
    }
    set coefficient [expr {1.0 / $slope}]
    set edge [expr {$intercept / $slope}]
    set t [expr {$count > 2 ? [quantile [expr {$count - 2}]] : 0.0}]
    set edge_error [expr {sqrt(max(0.0, $intercept_error ** 2 + $edge ** 2 * $slope_error ** 2
        - 2 * $edge * $covariance)) / $slope}]
    set low_slope [expr {$slope + $t * $slope_error}]
    set high_slope [expr {$slope - $t * $slope_error}]
    if {$high_slope <= 0} {
        ::rsdac::refuse "the fit at $temp C does not bound A from above"
    }

    # Fit the plain coefficient
    set logs [lmap point $chosen {
        expr {log([dict get $point sigma_pct] * [dict get $point w])}
    }]
    lassign [::rsdac::study::moments $logs] mean_log

    return [dict create temp $temp sizes $count \
        smallest_side_um [tcl::mathfunc::min {*}$xs] largest_side_um [tcl::mathfunc::max {*}$xs] \
        a_pct_um $coefficient a_low_pct_um [expr {1.0 / $low_slope}] \
        a_high_pct_um [expr {1.0 / $high_slope}] edge_um $edge \
        edge_low_um [expr {$edge - $t * $edge_error}] \
        edge_high_um [expr {$edge + $t * $edge_error}] \
        a_plain_pct_um [expr {exp($mean_log)}]]
}

# Predict the spread of one MIM plate
proc ::rsdac::size::predict_mim {fit w l} {
    set first [dict get $fit smallest_side_um]
    set last [dict get $fit largest_side_um]
    foreach side [list $w $l] {
        if {![string is double -strict $side] || $side < $first - 1e-9 || $side > $last + 1e-9} {
            ::rsdac::refuse "a side of $side um lies outside the data's $first um to $last um"
        }
    }
    set edge [dict get $fit edge_um]
    return [expr {[dict get $fit a_pct_um] / sqrt(($w + $edge) * ($l + $edge))}]
}

# Choose the MIM unit for a target spread
# The side is the smallest on a 0.01 um grid, from the kit's capm minimum,
# whose predicted spread is at most the target. Where the smallest legal
# plate already lies below the target, the unit is clamped there.
proc ::rsdac::size::choose_mim {fit target} {
    set least [dict get $::rsdac::netlist::kits sky130 cap_mim_m3_1 wmin]
    if {![string is double -strict $target] || $target <= 0 || $target >= 1} {
        ::rsdac::refuse "the target must be a fraction between 0 and 1, not '$target'"
    }
    set goal [expr {$target * 100}]
    set last [dict get $fit largest_side_um]
    set side $least
    while {[predict_mim $fit $side $side] > $goal} {
        set side [expr {round($side * 100 + 1) / 100.0}]
        if {$side > $last + 1e-9} {
            ::rsdac::refuse "the target $goal % needs a side above the data's largest, $last um"
        }
    }
    set predicted [predict_mim $fit $side $side]
    return [dict create chosen_side_um $side least_side_um $least predicted_sigma_pct $predicted \
        target_pct $goal clamped [expr {$side == $least && $predicted < $goal}] \
        target_over_predicted [expr {$goal / $predicted}]]
}

# Compare the fit with a hand calculation at one size
# The hand value comes from the kit's own mismatch expression, and the two
# must agree within the tolerance in percent.
proc ::rsdac::size::compare_mim {fit side hand tolerance} {
    if {![string is double -strict $hand] || $hand <= 0} {
        ::rsdac::refuse "the hand value must be a spread above zero, not '$hand'"
    }
    set fitted [predict_mim $fit $side $side]
    set error [expr {($fitted / $hand - 1) * 100}]
    if {abs($error) > $tolerance} {
        ::rsdac::refuse [format "the fit gives %.5f %% at a side of %s um, %+.2f %% from the\
            hand value %s %%, outside %s %%" $fitted $side $error $hand $tolerance]
    }
    return [dict create hand_side_um $side hand_sigma_pct $hand fit_sigma_pct $fitted \
        hand_error_pct $error]
}

# Write the MIM plot script
# The plot shows the runs, the fit and the kit's expression against the
# plate's area, with the study's target for scale.
proc ::rsdac::size::plot_mim {fit data image command target kit_coefficient kit_edge} {
    return [string map [list @COMMAND@ $command @DATA@ $data @IMAGE@ $image \
        @A@ [dict get $fit a_pct_um] @D@ [dict get $fit edge_um] @TARGET@ [expr {$target * 100}] \
        @KA@ $kit_coefficient @KD@ $kit_edge @PLATES@ $::rsdac::pelgrom::mim_plates] \
        {# written by @COMMAND@
set terminal pngcairo size 800,520 font ",10"
set output "@IMAGE@"
set title "cap_mim_m3_1 at tt and 27 C: relative spread of the capacitance" noenhanced
set grid
set key bottom left
set logscale xy
set xlabel "drawn plate area (um2)"
set ylabel "sigma(C) / C (%)"
set xrange [0.5:200]
set yrange [0.02:40]
set label 1 "made by @COMMAND@" at screen 0.01, 0.015 font ",8" noenhanced
set bmargin 5
plot "@DATA@" using ($2 * $3):6 with points pointtype 7 title "Monte Carlo, @PLATES@ plates a size", \
     @A@ / (sqrt(x) + @D@) with lines linewidth 2 title "fit A / (s + d)", \
     @KA@ / (sqrt(x) + @KD@) with lines dashtype 2 linecolor "red" \
        title "kit expression @KA@ % um / (s + @KD@ um)", \
     @TARGET@ with lines dashtype 3 linecolor "black" title "engine study target, @TARGET@ %"
}]
}
