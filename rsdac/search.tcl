# Assembly search

namespace eval ::rsdac::search {
    variable modes {exact approx exhaustive}

    # Set the tie band in units
    # A subset and its complement lie equally far from the mid-scale target,
    # but their sums round differently in different orders of addition, so
    # distances this close count as equal and the tie rules decide.
    variable tie 1e-9
}

# Count the components of an assembly
proc ::rsdac::search::popcount {number} {
    set count 0
    while {$number} {
        set number [expr {$number & ($number - 1)}]
        incr count
    }
    return $count
}

# Turn an assembly number into its 0 and 1 string
# Character k is component k in canonical order, which drives SEL[k].
proc ::rsdac::search::assembly_string {number count} {
    set text ""
    for {set k 0} {$k < $count} {incr k} {
        append text [expr {($number >> $k) & 1}]
    }
    return $text
}

# Give the targets of a resolution in units
# Code d aims at theta = d / 2^Nk, which is d * 2^N0 / 2^Nk units.
proc ::rsdac::search::targets {bits resolution} {
    set scale [expr {double(1 << $bits) / double(1 << $resolution)}]
    set result {}
    for {set code 0} {$code < (1 << $resolution)} {incr code} {
        lappend result [expr {$code * $scale}]
    }
    return $result
}

# Say whether a candidate beats the best so far
# The nearer reference wins, then fewer switched components, then the lower
# assembly number, so that every mode resolves ties alike.
proc ::rsdac::search::better {error count number best_error best_count best_number} {
    variable tie
    if {abs($error - $best_error) > $tie} {
        return [expr {$error < $best_error}]
    }
    if {$count != $best_count} {
        return [expr {$count < $best_count}]
    }
    return [expr {$number < $best_number}]
}

# Sort every subset sum
# Subset sums are built by doubling in canonical order, so a sum's index is
# its assembly number. Gives the sums and their order. The list grows in
# place, since concat would turn it into a string and the sort would then
# parse every sum, which made this step about 20 times slower.
proc ::rsdac::search::subset_sums {weights} {
    set sums {0.0}
    foreach weight $weights {
        foreach sum $sums {
            lappend sums [expr {$sum + $weight}]
        }
    }
    return [list $sums [lsort -real -indices $sums]]
}

# Pick the nearest subset for each target
# The targets must rise. Sums in the tie band stand together in the order,
# so every sum at the least distance is weighed for the tie rules.
proc ::rsdac::search::nearest {sums order targets} {
    variable tie
    set last [expr {[llength $order] - 1}]
    set result {}
    set position 0
    foreach target $targets {
        while {$position < $last && [lindex $sums [lindex $order $position+1]] <= $target} {
            incr position
        }

        # Find the least distance on either side
        set error [expr {abs($target - [lindex $sums [lindex $order $position]])}]
        if {$position < $last} {
            set above [lindex $sums [lindex $order $position+1]]
            set error [expr {min($error, abs($above - $target))}]
        }

        # Weigh every sum at that distance
        set best_number -1
        set best_count 0
        foreach direction {-1 1} start [list $position [expr {$position + 1}]] {
            for {set index $start} {$index >= 0 && $index <= $last} {incr index $direction} {
                set number [lindex $order $index]
                if {abs($target - [lindex $sums $number]) > $error + $tie} {
                    break
                }
                set count [popcount $number]
                if {$best_number < 0 || $count < $best_count
                    || ($count == $best_count && $number < $best_number)} {
                    set best_number $number
                    set best_count $count
                }
            }
        }
        lappend result $best_number
    }
    return $result
}

# Search every subset
# This is the reference for the other modes.
proc ::rsdac::search::exhaustive {weights targets} {
    lassign [subset_sums $weights] sums order
    return [nearest $sums $order $targets]
}

# Search by branch and bound
# Components are taken in falling order of weight. A branch is cut when even
# its best completion is farther than the best so far, or as far but with
# more components. Each target starts from the previous target's answer.
proc ::rsdac::search::exact {weights targets} {
    variable tie
    set count [llength $weights]
    set order [lsort -real -decreasing -indices $weights]
    set sorted [lmap index $order {lindex $weights $index}]
    set bits [lmap index $order {expr {1 << $index}}]
    set suffix [lrepeat [expr {$count + 1}] 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        lset suffix $i [expr {[lindex $suffix $i+1] + [lindex $sorted $i]}]
    }

    set result {}
    set previous 0
    set previous_sum 0.0
    foreach target $targets {
        set best_number $previous
        set best_count [popcount $previous]
        set best_error [expr {abs($target - $previous_sum)}]
        set best_sum $previous_sum

        # Walk the tree with an explicit stack of level, sum, count and number
        set stack [list [list 0 0.0 0 0]]
        while {[llength $stack]} {
            lassign [lindex $stack end] level sum taken number
            set stack [lrange $stack 0 end-1]

            # Judge the node's own assembly
            set error [expr {abs($target - $sum)}]
            if {[better $error $taken $number $best_error $best_count $best_number]} {
                set best_error $error
                set best_count $taken
                set best_number $number
                set best_sum $sum
            }
            if {$level == $count} {
                continue
            }

            # Bound what the rest can reach
            set reach [expr {$sum + [lindex $suffix $level]}]
            if {$target < $sum} {
                set bound [expr {$sum - $target}]
            } elseif {$target > $reach} {
                set bound [expr {$target - $reach}]
            } else {
                set bound 0.0
            }
            if {$bound > $best_error + $tie
                || ($bound > $best_error - $tie && $taken >= $best_count)} {
                continue
            }

            # Branch, trying the likelier side first
            set weight [lindex $sorted $level]
            set next [expr {$level + 1}]
            set with [list $next [expr {$sum + $weight}] [expr {$taken + 1}] \
                [expr {$number | [lindex $bits $level]}]]
            set without [list $next $sum $taken $number]
            if {$sum + $weight <= $target} {
                lappend stack $without $with
            } else {
                lappend stack $with $without
            }
        }
        lappend result $best_number
        set previous $best_number
        set previous_sum $best_sum
    }
    return $result
}

# Search greedily with one step of look-back
# Components are taken in falling order of weight. Each may be added, or may
# replace the component added last, whichever brings the sum nearer.
proc ::rsdac::search::approx {weights targets} {
    set order [lsort -real -decreasing -indices $weights]
    set result {}
    foreach target $targets {
        set sum 0.0
        set taken {}
        foreach index $order {
            set weight [lindex $weights $index]
            set best_error [expr {abs($target - $sum)}]
            set choice keep
            if {abs($target - $sum - $weight) < $best_error} {
                set best_error [expr {abs($target - $sum - $weight)}]
                set choice add
            }
            if {[llength $taken]} {
                set swapped [expr {$sum - [lindex $weights [lindex $taken end]] + $weight}]
                if {abs($target - $swapped) < $best_error} {
                    set choice swap
                }
            }
            switch -- $choice {
                add {
                    set sum [expr {$sum + $weight}]
                    lappend taken $index
                }
                swap {
                    set sum [expr {$sum - [lindex $weights [lindex $taken end]] + $weight}]
                    lset taken end $index
                }
            }
        }
        set number 0
        foreach index $taken {
            set number [expr {$number | (1 << $index)}]
        }
        lappend result $number
    }
    return $result
}

# List a few near assemblies of each target
# The targets must rise. Gives, for each target, up to count assembly
# numbers: the nearest half of them at or below the target and the nearest
# half above, so that a code may step either way. They are ranked by the tie
# rules of better, so the first is the nearest search's own choice. Sums as
# near as the last one kept on a side are all weighed.
proc ::rsdac::search::candidates {sums order targets count} {
    variable tie
    set last [expr {[llength $order] - 1}]
    set side [expr {($count + 1) / 2}]
    set result {}
    set position -1
    foreach target $targets {
        while {$position < $last && [lindex $sums [lindex $order $position+1]] <= $target} {
            incr position
        }

        # Take the nearest on each side, and any as near as the last taken
        set taken {}
        foreach direction {-1 1} start [list $position [expr {$position + 1}]] {
            set kept 0
            set reach {}
            for {set index $start} {$index >= 0 && $index <= $last} {incr index $direction} {
                set number [lindex $order $index]
                set distance [expr {abs($target - [lindex $sums $number])}]
                if {$reach ne "" && $distance > $reach} {
                    break
                }
                lappend taken [list $distance [popcount $number] $number]
                incr kept
                if {$kept == $side} {
                    set reach [expr {$distance + $tie}]
                }
            }
        }

        # Rank them by the tie rules and keep the best of each side
        set ranked {}
        foreach entry $taken {
            set place 0
            foreach other $ranked {
                if {[better {*}$entry {*}$other]} {
                    break
                }
                incr place
            }
            set ranked [linsert $ranked $place $entry]
        }
        set below 0
        set above 0
        set chosen {}
        foreach entry $ranked {
            set number [lindex $entry 2]
            if {[lindex $sums $number] <= $target} {
                if {$below == $side} {
                    continue
                }
                incr below
            } else {
                if {$above == $side} {
                    continue
                }
                incr above
            }
            lappend chosen $number
        }
        lappend result [lrange $chosen 0 [expr {$count - 1}]]
    }
    return $result
}

# Choose assemblies that keep the largest |DNL| least
# Among the candidates of each code, a dynamic programme over the codes of
# the central range finds the sequence whose largest |DNL| is least, with the
# end-point LSB of that range. Each pair of end candidates fixes the LSB and
# is tried in turn. Codes outside the range keep their nearest assembly.
# Ties go to the smaller sum of candidate ranks along the way, then to the
# lower candidate, so the result repeats. Gives the assemblies and the
# largest |DNL|.
proc ::rsdac::search::least_dnl {sums lists low high} {
    variable tie
    set choice [lmap list $lists {lindex $list 0}]
    set levels [lmap list $lists {lmap number $list {lindex $sums $number}}]
    set places [lmap list $lists {lsearch -all $list *}]
    set best {}
    set span [expr {double($high - $low)}]
    set low_levels [lindex $levels $low]
    set high_levels [lindex $levels $high]
    for {set first 0} {$first < [llength $low_levels]} {incr first} {
        for {set end 0} {$end < [llength $high_levels]} {incr end} {
            set lsb [expr {([lindex $high_levels $end] - [lindex $low_levels $first]) / $span}]
            if {$lsb <= 0} {
                continue
            }

            # Walk the codes in LSB, keeping the best way into each candidate
            # A pair is dropped once every way is already worse than the
            # best pair so far.
            set worst [list 0.0]
            set ranks [list $first]
            set previous [list [expr {[lindex $low_levels $first] / $lsb}]]
            set back {}
            set dropped 0
            for {set code [expr {$low + 1}]} {$code <= $high} {incr code} {
                set here [lindex $levels $code]
                set indices [expr {$code == $high ? [list $end] : [lindex $places $code]}]
                set next_worst {}
                set next_ranks {}
                set next_levels {}
                set from {}
                foreach j $indices {
                    set level [expr {[lindex $here $j] / $lsb}]
                    set pick 0
                    foreach before $previous before_worst $worst before_rank $ranks {
                        set value [expr {max($before_worst, abs($level - $before - 1.0))}]
                        set rank [expr {$before_rank + $j}]
                        if {!$pick || $value < $kept - $tie
                            || ($value <= $kept + $tie && $rank < $kept_rank)} {
                            set kept $value
                            set kept_rank $rank
                            set kept_from $pick
                        }
                        incr pick
                    }
                    lappend next_worst $kept
                    lappend next_ranks $kept_rank
                    lappend next_levels $level
                    lappend from [list $j $kept_from]
                }
                set worst $next_worst
                set ranks $next_ranks
                set previous $next_levels
                lappend back $from
                if {[llength $best] && [tcl::mathfunc::min {*}$worst] > [lindex $best 0] + $tie} {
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
            if {![llength $best] || $value < [lindex $best 0] - $tie
                || ($value <= [lindex $best 0] + $tie && $rank < [lindex $best 1])} {
                set best [list $value $rank $first $back]
            }
        }
    }
    if {![llength $best]} {
        ::rsdac::refuse "no pair of end candidates gives a rising range, so no LSB can be formed"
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

# Calibrate for the least DNL at N0
# Gives the assemblies of every code of the N0-bit table.
proc ::rsdac::search::dnl_assign {weights bits count delta} {
    if {![string is integer -strict $count] || $count < 1 || $count > 16} {
        ::rsdac::refuse "the candidate count must be a whole number from 1 to 16, not '$count'"
    }
    if {$bits > 12} {
        ::rsdac::refuse "the search runs for N0 up to 12, not $bits"
    }
    lassign [subset_sums $weights] sums order
    set lists [candidates $sums $order [targets $bits $bits] $count]
    lassign [::rsdac::metrics::central $bits $delta] low high
    return [lindex [least_dnl $sums $lists $low $high] 0]
}

# Assign an assembly to every code of a resolution
proc ::rsdac::search::assign {weights bits resolution mode} {
    variable modes
    if {$mode ni $modes} {
        ::rsdac::refuse "mode '$mode' is not known; the modes are [join $modes {, }]"
    }
    if {$bits > 12 || ![string is integer -strict $resolution] || $resolution < $bits
        || $resolution > $bits + 8} {
        ::rsdac::refuse "the search runs for N0 up to 12 and Nk from N0 to N0 + 8, not\
            N0 = $bits and Nk = $resolution"
    }
    return [$mode $weights [targets $bits $resolution]]
}
