# Tables that hold over temperature

namespace eval ::rsdac::drift {
    # Span the grid of predictions in C
    # The sizing fit holds sigma_m from -40 C to 85 C, and the expiry bench
    # measures on the same 12.5 C steps.
    variable coldest -40.0
    variable hottest 85.0
    variable step 12.5

    # Read sigma_m from the committed sizing fit
    variable sizing_file [file join $::rsdac::root doc sizing pelgrom.dat]
    variable fit_temperatures {-40 27 85}

    # Prune candidates farther than 1 LSB from the target at any point
    variable reach 1.0

    # Judge the tables as the expiry bench does
    variable within 25.0
    variable band 50.0
    variable candidates 4
    variable delta 0.95
}

# Give sigma_m of the unit at the sizing fit's temperatures
# The fit runs on the committed Pelgrom data at the unit's own W/L, so the
# scale never comes from the samples that a table is judged on. Gives a
# list of temperature and sigma_m in percent, coldest first.
proc ::rsdac::drift::sigma_fit {path {params {}}} {
    variable fit_temperatures
    if {$params eq ""} {
        set params [::rsdac::params::block]
    }
    set points [::rsdac::size::read $path]
    set width [dict get $params unit_m1_w]
    set length [dict get $params unit_m1_l]
    set result {}
    foreach temperature $fit_temperatures {
        set sigma [::rsdac::size::predict [::rsdac::size::fit $points $temperature] $width $length]
        if {![string is double -strict $sigma] || !($sigma > 0) || $sigma > 100} {
            ::rsdac::refuse "the sizing fit of $path gives sigma_m '$sigma' % at $temperature C"
        }
        lappend result $temperature $sigma
    }
    return $result
}

# Interpolate sigma_m at one temperature
# Straight lines join the fit's temperatures. A temperature outside them is
# refused, since the fit says nothing of the drift there.
proc ::rsdac::drift::sigma_at {fit temperature} {
    if {![string is double -strict $temperature]} {
        ::rsdac::refuse "the temperature must be a number in C, not '$temperature'"
    }
    set first [lindex $fit 0]
    set last [lindex $fit end-1]
    if {$temperature < $first - 1e-6 || $temperature > $last + 1e-6} {
        ::rsdac::refuse "$temperature C lies outside the sizing fit's $first C to $last C"
    }
    foreach {low low_sigma} [lrange $fit 0 end-2] {high high_sigma} [lrange $fit 2 end] {
        if {$temperature <= $high + 1e-6} {
            set part [expr {($temperature - $low) / double($high - $low)}]
            return [expr {$low_sigma + min(max($part, 0.0), 1.0) * ($high_sigma - $low_sigma)}]
        }
    }
}

# Give the grid points of a window
# The points lie 12.5 C apart about the temperature where the table is made,
# nearest first, and stop at the ends of the grid, where the block's range
# ends. A window that is no whole number of steps, or a temperature outside
# the grid, is refused.
proc ::rsdac::drift::window_points {temperature window} {
    variable coldest
    variable hottest
    variable step

    # Check the temperature and window
    if {![string is double -strict $temperature]} {
        ::rsdac::refuse "the temperature must be a number in C, not '$temperature'"
    }
    if {$temperature < $coldest - 1e-6 || $temperature > $hottest + 1e-6} {
        ::rsdac::refuse [format "the table is made at %g C, outside the grid from %g C to %g C" \
            $temperature $coldest $hottest]
    }
    if {![string is double -strict $window] || $window < 0
            || abs($window / $step - round($window / $step)) > 1e-6} {
        ::rsdac::refuse [format "the window must be a whole number of %g C steps, not '%s'" \
            $step $window]
    }

    # Step out from the middle
    set result [list [expr {double($temperature)}]]
    set steps [expr {int(round($window / $step))}]
    for {set k 1} {$k <= $steps} {incr k} {
        foreach sign {-1 1} {
            set point [expr {$temperature + $sign * $k * $step}]
            if {$point >= $coldest - 1e-6 && $point <= $hottest + 1e-6} {
                lappend result $point
            }
        }
    }
    return $result
}

# Predict the weights at another temperature
# A component's deviation from its nominal weight scales with sigma_m, since
# in weak inversion a unit's relative error is its threshold offset over
# n UT. The deviations sum to zero, so the weights keep their sum.
proc ::rsdac::drift::predict {weights nominal from to} {
    set scale [expr {double($to) / $from}]
    return [lmap weight $weights unit $nominal {expr {$unit + ($weight - $unit) * $scale}}]
}

# Fit a quadratic through three measurements and evaluate it
# Each component is fitted alone, through its weights at the three
# temperatures. The Lagrange factors sum to one, so the weights keep their
# sum.
proc ::rsdac::drift::quadratic {temperatures sets temperature} {
    lassign $temperatures t0 t1 t2
    set f0 [expr {($temperature - $t1) * ($temperature - $t2) / double(($t0 - $t1) * ($t0 - $t2))}]
    set f1 [expr {($temperature - $t0) * ($temperature - $t2) / double(($t1 - $t0) * ($t1 - $t2))}]
    set f2 [expr {($temperature - $t0) * ($temperature - $t1) / double(($t2 - $t0) * ($t2 - $t1))}]
    return [lmap w0 [lindex $sets 0] w1 [lindex $sets 1] w2 [lindex $sets 2] {
        expr {$f0 * $w0 + $f1 * $w1 + $f2 * $w2}
    }]
}

# Give the grid points of a band
# Three measurements at the ends and middle of the band set it, and the
# points run 12.5 C apart from the coldest, middle first.
proc ::rsdac::drift::band_points {temperatures} {
    variable step

    # Check the three temperatures
    if {[llength $temperatures] != 3} {
        ::rsdac::refuse "a band takes three temperatures, its ends and middle, not '$temperatures'"
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature]} {
            ::rsdac::refuse "the temperature must be a number in C, not '$temperature'"
        }
    }
    lassign $temperatures low middle high
    if {!($low < $middle && $middle < $high)} {
        ::rsdac::refuse "the band's temperatures must rise, not '$temperatures'"
    }
    if {abs($middle - ($low + $high) / 2.0) > 1e-6} {
        ::rsdac::refuse "the band's middle temperature must lie halfway between its ends, not at $middle C"
    }
    set span [expr {$high - $low}]
    if {abs($span / $step - round($span / $step)) > 1e-6} {
        ::rsdac::refuse [format "the band must span a whole number of %g C steps, not %g C" $step $span]
    }

    # List the points
    set result {}
    for {set k 0} {$k <= round($span / $step)} {incr k} {
        lappend result [expr {$low + $k * $step}]
    }
    return [lsort -command [list ::rsdac::drift::nearer $middle] $result]
}

# Order two temperatures by their distance from a centre, colder first
proc ::rsdac::drift::nearer {centre a b} {
    set first [expr {abs($a - $centre)}]
    set second [expr {abs($b - $centre)}]
    if {abs($first - $second) > 1e-6} {
        return [expr {$first < $second ? -1 : 1}]
    }
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# Gather each code's candidates over the points
# Each point's weights give their own nearest candidates, and their union
# is taken in the order of the points and of the ranks, so the first is the
# nearest assembly at the first point. Gives the subset sums of every point
# and the union of each code.
proc ::rsdac::drift::union {sets targets count} {
    set all {}
    set lists {}
    foreach weights $sets {
        lassign [::rsdac::search::subset_sums $weights] sums order
        lappend all $sums
        set ranked [::rsdac::search::candidates $sums $order $targets $count]
        if {![llength $lists]} {
            set lists $ranked
            continue
        }
        set lists [lmap list $lists more $ranked {
            foreach number $more {
                if {$number ni $list} {
                    lappend list $number
                }
            }
            set list
        }]
    }
    return [list $all $lists]
}

# Keep the candidates near their target at every point
# A candidate stays when its level lies within 1 LSB of the target at each
# point. When none does, the one whose farthest point is nearest stays
# alone, so that every code keeps an assembly. Gives the pruned lists and
# the count of codes that fell back.
proc ::rsdac::drift::prune {all lists targets} {
    variable reach
    set tie $::rsdac::search::tie
    set fallen 0
    set result {}
    foreach list $lists target $targets {
        set kept {}
        set best {}
        foreach number $list {
            set farthest 0.0
            foreach sums $all {
                set farthest [expr {max($farthest, abs([lindex $sums $number] - $target))}]
            }
            if {$farthest <= $reach + $tie} {
                lappend kept $number
            }
            if {$best eq "" || $farthest < [lindex $best 0] - $tie} {
                set best [list $farthest $number]
            }
        }
        if {![llength $kept]} {
            set kept [list [lindex $best 1]]
            incr fallen
        }
        lappend result $kept
    }
    return [list $result $fallen]
}

# Choose the assemblies that keep the largest |DNL| over the points least
# This is the least-DNL search of the dnl criterion with each level a list
# of one level a point. Each pair of end candidates fixes one end-point LSB
# a point. A step's error is its largest |DNL| over the points, and a
# dynamic programme over the central codes finds the sequence whose largest
# step error is least. Ties go to the smaller sum of candidate ranks, then
# to the lower candidate. Codes outside the range keep their first
# candidate. Gives the assemblies and the largest predicted |DNL|.
proc ::rsdac::drift::least_dnl {all lists low high} {
    set tie $::rsdac::search::tie
    set choice [lmap list $lists {lindex $list 0}]
    set levels [lmap list $lists {
        lmap number $list {lmap sums $all {lindex $sums $number}}
    }]
    set span [expr {double($high - $low)}]
    set low_levels [lindex $levels $low]
    set high_levels [lindex $levels $high]
    set best {}
    for {set first 0} {$first < [llength $low_levels]} {incr first} {
        for {set end 0} {$end < [llength $high_levels]} {incr end} {
            set start [lindex $low_levels $first]
            set lsbs [lmap top [lindex $high_levels $end] bottom $start {
                expr {($top - $bottom) / $span}
            }]
            if {[tcl::mathfunc::min {*}$lsbs] <= 0} {
                continue
            }

            # Walk the codes in LSB, keeping the best way into each candidate
            # A pair is dropped once every way is already worse than the best
            # pair so far.
            set worst [list 0.0]
            set ranks [list $first]
            set previous [list [lmap level $start lsb $lsbs {expr {$level / $lsb}}]]
            set back {}
            set dropped 0
            set bound [expr {$best eq "" ? Inf : [lindex $best 0] + $tie}]
            for {set code [expr {$low + 1}]} {$code <= $high} {incr code} {
                set here [lindex $levels $code]
                set indices [expr {$code == $high ? [list $end] : [lsearch -all $here *]}]
                set next_worst {}
                set next_ranks {}
                set next_levels {}
                set from {}
                foreach j $indices {
                    set scaled [lmap level [lindex $here $j] lsb $lsbs {expr {$level / $lsb}}]
                    set pick -1
                    set kept {}
                    set limit $bound

                    # Stop weighing a way once it passes the best pair or the best way in
                    # Such a way can no longer be kept, so its other points are skipped.
                    foreach before $previous before_worst $worst before_rank $ranks {
                        incr pick
                        if {$before_worst > $limit} {
                            continue
                        }
                        set value $before_worst
                        foreach now $scaled then $before {
                            set value [expr {max($value, abs($now - $then - 1.0))}]
                            if {$value > $limit} {
                                break
                            }
                        }
                        if {$value > $limit} {
                            continue
                        }
                        set rank [expr {$before_rank + $j}]
                        if {$kept eq "" || $value < $kept - $tie
                            || ($value <= $kept + $tie && $rank < $kept_rank)} {
                            set kept $value
                            set kept_rank $rank
                            set kept_from $pick
                            set limit [expr {min($bound, $kept + $tie)}]
                        }
                    }
                    if {$kept eq ""} {
                        set kept Inf
                        set kept_rank 0
                        set kept_from 0
                    }
                    lappend next_worst $kept
                    lappend next_ranks $kept_rank
                    lappend next_levels $scaled
                    lappend from [list $j $kept_from]
                }
                set worst $next_worst
                set ranks $next_ranks
                set previous $next_levels
                lappend back $from
                if {[tcl::mathfunc::min {*}$worst] > $bound} {
                    set dropped 1
                    break
                }
            }
            if {$dropped} {
                continue
            }

            # Keep the best pair of ends
            set value [lindex $worst 0]
            set rank [lindex $ranks 0]
            if {$best eq "" || $value < [lindex $best 0] - $tie
                || ($value <= [lindex $best 0] + $tie && $rank < [lindex $best 1])} {
                set best [list $value $rank $first $back]
            }
        }
    }
    if {$best eq ""} {
        ::rsdac::refuse "no pair of end candidates gives a rising range at every point, so no LSB can be formed"
    }

    # Trace the chosen sequence back
    lassign $best value rank first back
    set position 0
    for {set code $high} {$code > $low} {incr code -1} {
        lassign [lindex $back [expr {$code - $low - 1}] $position] j position
        lset choice $code [lindex $lists $code $j]
    }
    lset choice $low [lindex $lists $low $first]
    return [list $choice $value]
}

# Choose a table from predicted weights at several points
# The first set is the first point's, whose nearest assemblies the codes
# outside the central range keep. judged lists the sets that the pruning
# and the choice weigh, every set when empty. Gives the assemblies, the
# largest predicted |DNL|, the largest union and the count of codes that
# fell back.
proc ::rsdac::drift::choose {sets bits count {judged {}}} {
    variable delta
    if {![string is integer -strict $count] || $count < 1 || $count > 16} {
        ::rsdac::refuse "the candidate count must be a whole number from 1 to 16, not '$count'"
    }
    if {$bits > 12} {
        ::rsdac::refuse "the search runs for N0 up to 12, not $bits"
    }
    set targets [::rsdac::search::targets $bits $bits]
    lassign [union $sets $targets $count] all lists
    if {[llength $judged]} {
        set all [lmap index $judged {lindex $all $index}]
    }
    lassign [prune $all $lists $targets] pruned fallen
    lassign [::rsdac::metrics::central $bits $delta] low high
    set widest [tcl::mathfunc::max {*}[lmap list $pruned {llength $list}]]

    # Keep the first point's nearest outside the central range
    set kept [lrange $lists 0 [expr {$low - 1}]]
    lappend kept {*}[lrange $pruned $low $high]
    lappend kept {*}[lrange $lists [expr {$high + 1}] end]
    lassign [least_dnl $all $kept $low $high] numbers value
    return [list $numbers $value $widest $fallen]
}

# Calibrate for drift from one measurement
# weights are the components measured at temperature, scaled to their mean
# unit. Gives a dict of the assemblies, the points, sigma_m at each and the
# largest predicted |DNL|.
proc ::rsdac::drift::assign_drift {weights bits grouping temperature window fit count} {
    set nominal [::rsdac::weights::nominal $grouping $bits]
    set points [window_points $temperature $window]
    set made [sigma_at $fit $temperature]
    set sigmas [lmap point $points {sigma_at $fit $point}]
    set sets [lmap sigma $sigmas {predict $weights $nominal $made $sigma}]

    # Weigh the window's two ends alone
    # Every level is affine in sigma_m, so a step's DNL is a ratio of two
    # affine terms, monotonic between the ends, and a level's distance from
    # its target is convex. The points of least and largest sigma_m bound
    # both, and the choice over them is the choice over the whole window at
    # a fraction of the cost.
    set order [lsort -real -indices $sigmas]
    set judged [lsort -integer -unique [list [lindex $order 0] [lindex $order end]]]
    lassign [choose $sets $bits $count $judged] numbers value widest fallen
    return [dict create numbers $numbers points $points sigmas $sigmas predicted_lsb $value \
        widest $widest fallen $fallen]
}

# Calibrate for a band from three measurements
# sets holds the weights measured at the band's coldest, middle and hottest
# temperatures. Gives a dict as assign_drift does, without sigma_m.
proc ::rsdac::drift::assign_band {sets bits temperatures count} {
    set points [band_points $temperatures]
    set predicted [lmap point $points {quadratic $temperatures $sets $point}]
    lassign [choose $predicted $bits $count] numbers value widest fallen
    return [dict create numbers $numbers points $points predicted_lsb $value \
        widest $widest fallen $fallen]
}

# Write the stamp of a drift or band table
# The lines of the other criteria come first, from the components of the
# first file. The points follow, and for a band the currents of all three
# measurements.
proc ::rsdac::drift::stamp {paths sets temperatures resolution rom criterion count result {extra {}}} {
    set text [::rsdac::calibrate::stamp [lindex $paths 0] [lindex $sets 0] $resolution $rom \
        $criterion $count]
    set lines [list "temperatures [join $temperatures]" "points [join [dict get $result points]]" \
        [format "predicted_dnl_lsb %.6f" [dict get $result predicted_lsb]]]
    foreach {name value} $extra {
        lappend lines "$name $value"
    }
    foreach path $paths components $sets temperature $temperatures {
        lappend lines "measured $temperature $path"
        if {[llength $sets] == 1} {
            continue
        }
        set index 0
        foreach value [dict get $components values] {
            lappend lines "measured_current $temperature $index $value"
            incr index
        }
    }
    return $text[join $lines \n]\n
}

# Give the largest |DNL| of a table on measured weights
proc ::rsdac::drift::judge {numbers weights bits} {
    variable delta
    set count [llength $weights]
    set table [dict create resolution $bits \
        assemblies [lmap number $numbers {::rsdac::search::assembly_string $number $count}]]
    set components [dict create bits $bits weights $weights]
    return [dict get [::rsdac::metrics::linearity \
        [::rsdac::metrics::references $components $table] $bits $delta] dnl_max]
}

# Judge the drift-aware and band tables of one expiry run
# blocks are the run's states, as read_states gives them, on the whole
# sweep. The drift-aware table made at each temperature is used at every
# temperature, and the figure within is its largest |DNL| within 25 C of
# where it was made. Every 50 C band on the sweep gets the table of its
# three measurements, judged at its grid points. Gives a dict of the
# figures and the drift-aware matrix.
proc ::rsdac::drift::expiry_figures {blocks {fit {}}} {
    variable within
    variable band
    variable step
    variable candidates
    variable sizing_file
    set bits $::rsdac::expiry::bits
    set grouping $::rsdac::expiry::grouping
    if {$fit eq ""} {
        set fit [sigma_fit $sizing_file]
    }
    set temperatures [lmap block $blocks {lindex $block 0}]
    set count [llength $temperatures]
    set steps [expr {int(round($band / $step))}]
    if {$count <= $steps} {
        ::rsdac::refuse "the sweep's [llength $temperatures] temperatures span no band of $band C"
    }
    set sets [lmap block $blocks {
        ::rsdac::study::scale [::rsdac::expiry::components [lindex $block 1]] $bits
    }]

    # Judge the drift-aware table of each temperature
    set rows {}
    set within_lsb -1.0
    set widest 0
    set fallen 0
    foreach made $temperatures weights $sets {
        set result [assign_drift $weights $bits $grouping $made $within $fit $candidates]
        set widest [expr {max($widest, [dict get $result widest])}]
        incr fallen [dict get $result fallen]
        set row {}
        foreach used $temperatures measured $sets {
            set dnl [judge [dict get $result numbers] $measured $bits]
            lappend row $dnl
            if {abs($used - $made) <= $within + 1e-6 && $dnl > $within_lsb} {
                set within_lsb $dnl
                set within_made $made
                set within_used $used
            }
        }
        lappend rows $row
    }

    # Judge the table of every band
    set band_lsb -1.0
    set bands {}
    for {set first 0} {$first + $steps < $count} {incr first} {
        set chosen [list $first [expr {$first + $steps / 2}] [expr {$first + $steps}]]
        set ends [lmap index $chosen {lindex $temperatures $index}]
        set result [assign_band [lmap index $chosen {lindex $sets $index}] $bits $ends \
            $candidates]
        set widest [expr {max($widest, [dict get $result widest])}]
        incr fallen [dict get $result fallen]
        set worst -1.0
        foreach used $temperatures measured $sets {
            if {$used < [lindex $ends 0] - 1e-6 || $used > [lindex $ends 2] + 1e-6} {
                continue
            }
            set dnl [judge [dict get $result numbers] $measured $bits]
            if {$dnl > $worst} {
                set worst $dnl
                set worst_used $used
            }
        }
        lappend bands [list [lindex $ends 0] [lindex $ends 2] $worst]
        if {$worst > $band_lsb} {
            set band_lsb $worst
            set band_low [lindex $ends 0]
            set band_high [lindex $ends 2]
            set band_used $worst_used
        }
    }
    return [dict create dnl_drift_within_lsb $within_lsb drift_made_c $within_made \
        drift_used_c $within_used dnl_band_lsb $band_lsb band_low_c $band_low \
        band_high_c $band_high band_used_c $band_used bands $bands rows $rows \
        temperatures $temperatures widest $widest fallen $fallen]
}
