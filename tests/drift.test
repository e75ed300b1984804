# Drift-aware and band table tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixtures [file join $root tests fixtures expiry_9a223e5]
set sizing [file join $root doc sizing pelgrom.dat]
set fit [::rsdac::drift::sigma_fit $sizing]

# Write one temperature's components of a fixture as a component file
proc fixture_components {run temperature} {
    set blocks [::rsdac::expiry::read_states [file join $::fixtures $run expiry_states.txt]]
    foreach block $blocks {
        if {abs([lindex $block 0] - $temperature) < 1e-6} {
            set currents [::rsdac::expiry::components [lindex $block 1]]
            return [scratch_file ${run}_$temperature.txt \
                "bits 8\ngrouping un\n[join [lmap value $currents {format %.17g $value}] \n]\n"]
        }
    }
    error "$run holds no block at $temperature C"
}

# Run a calibration that must be refused, giving its code, whether its
# message matches and whether it wrote nothing
proc refused {pattern args} {
    set prefix [fresh refused]
    lassign [run calibrate -out $prefix {*}$args] code output
    set none [expr {![file exists $prefix.hex] && ![file exists $prefix.stamp]}]
    return [list $code [string match $pattern $output] $none]
}

# The committed fit gives 17.732148 % at -40 C and 15.946429 % at 27 C. At
# 0 C the straight line between them gives 17.732148 + 40 / 67 x (15.946429
# - 17.732148) = 17.732148 - 1.066102 = 16.666047 %. A component of nominal
# weight 117 measured at 27 C as 118.17 is then predicted at 0 C as
# 117 + 1.17 x 16.666047 / 15.946429 = 118.222799.
test drift-scale-hand {sigma_m and one prediction at 0 C, by hand} -body {
    set sigma [::rsdac::drift::sigma_at $fit 0]
    set nominal [::rsdac::weights::nominal un 8]
    set weights [lreplace $nominal 7 7 118.17]
    set predicted [::rsdac::drift::predict $weights $nominal [::rsdac::drift::sigma_at $fit 27] $sigma]
    list [expr {abs($sigma - 16.666047) < 1e-5}] [expr {abs([lindex $predicted 7] - 118.222799) < 1e-5}] \
        [expr {[lindex $predicted 0] == 1 && [lindex $predicted 8] == 1}]
} -result {1 1 1}

test drift-scale-fit {the committed fit gives the sizing guide's sigma_m} -body {
    lmap {temperature sigma} $fit {format "%g %.2f" $temperature $sigma}
} -result {{-40 17.73} {27 15.95} {85 14.44}}

test drift-scale-ends {sigma_m at the fit's own temperatures is the fit's} -body {
    list [expr {[::rsdac::drift::sigma_at $fit -40] == [lindex $fit 1]}] \
        [expr {[::rsdac::drift::sigma_at $fit 85] == [lindex $fit 5]}]
} -result {1 1}

test drift-window-points {the window's points, nearest first and stopped at the grid's ends} -body {
    list [::rsdac::drift::window_points -15 25] [::rsdac::drift::window_points -40 25] \
        [::rsdac::drift::window_points 27 0]
} -result {{-15.0 -27.5 -2.5 -40.0 10.0} {-40.0 -27.5 -15.0} 27.0}

test drift-window-off-grid-1 {a table made past the grid is refused} -body {
    list [catch {::rsdac::drift::window_points 97.5 25} message] $message
} -result {1 {the table is made at 97.5 C, outside the grid from -40 C to 85 C}}

test drift-window-off-grid-2 {a window between the grid's steps is refused} -body {
    list [catch {::rsdac::drift::window_points -15 20} message] $message
} -result {1 {the window must be a whole number of 12.5 C steps, not '20'}}

test drift-window-off-grid-3 {the command line refuses a window past the grid and writes nothing} -body {
    refused "*outside the grid from -40 C to 85 C*" -components [fixture_components tt_sample_17 -40.0] \
        -criterion drift -window 25 -temperature -52.5
} -result {1 1 1}

# Give two points' sums for numbers 0 to 4 and their codes' lists
# Number 1 lies on its target at the first point and 1.4 LSB above at the
# second, number 2 within 1 LSB at both.
set pruning_sums {{0.0 1.0 1.3 2.0 3.0} {0.0 2.4 1.1 2.0 3.0}}

test drift-prune-1 {a candidate past 1 LSB at one point goes} -body {
    ::rsdac::drift::prune $pruning_sums {{0} {1 2} {3} {4}} {0 1 2 3}
} -result {{0 2 3 4} 0}

test drift-prune-2 {a code with no candidate within 1 LSB keeps the one whose farthest point is nearest} -body {
    ::rsdac::drift::prune $pruning_sums {{0} {1} {3} {4}} {0 1 2 3}
} -result {{0 1 3 4} 1}

test drift-prune-3 {a candidate exactly 1 LSB off stays} -body {
    ::rsdac::drift::prune {{0.0 2.0}} {{0} {1}} {0 1}
} -result {{0 1} 0}

# Give two points' levels of codes 0 to 3 with two candidates at code 1
# With LSB 1 at both points, number 1 steps by 0 and 0 LSB at the first point
# and by 0.4 and -0.4 at the second, so its worst is 0.4. Number 2 steps by
# 0.3 and -0.3, then by 0.1 and -0.1, so its worst is 0.3 and it wins, where
# the first point alone would take number 1.
set choice_sums {{0.0 1.0 1.3 2.0 3.0} {0.0 1.4 1.1 2.0 3.0}}

test drift-choice-order-1 {the better candidate wins when it is listed second} -body {
    lassign [::rsdac::drift::least_dnl $choice_sums {{0} {1 2} {3} {4}} 0 3] numbers value
    list $numbers [format %.6f $value]
} -result {{0 2 3 4} 0.300000}

test drift-choice-order-2 {the better candidate wins when it is listed first} -body {
    lassign [::rsdac::drift::least_dnl $choice_sums {{0} {2 1} {3} {4}} 0 3] numbers value
    list $numbers [format %.6f $value]
} -result {{0 2 3 4} 0.300000}

test drift-choice-one-point {the first point alone takes the other candidate} -body {
    lassign [::rsdac::drift::least_dnl [lrange $choice_sums 0 0] {{0} {2 1} {3} {4}} 0 3] numbers value
    list $numbers [format %.6f $value]
} -result {{0 1 3 4} 0.000000}

test drift-choice-least-dnl {at one point the choice is the dnl criterion's} -body {
    set weights [::rsdac::files::components [fixture_components ss_sample_38 -40.0]]
    set weights [dict get $weights weights]
    lassign [::rsdac::search::subset_sums $weights] sums order
    set lists [::rsdac::search::candidates $sums $order [::rsdac::search::targets 8 8] 4]
    lassign [::rsdac::metrics::central 8 0.95] low high
    set expected [::rsdac::search::least_dnl $sums $lists $low $high]
    set found [::rsdac::drift::least_dnl [list $sums] $lists $low $high]
    list [expr {[lindex $found 0] eq [lindex $expected 0]}] \
        [expr {abs([lindex $found 1] - [lindex $expected 1]) < 1e-12}]
} -result {1 1}

# Lagrange factors at -27.5 C for the band -40 C, -15 C and 10 C are
# (-12.5)(-37.5) / ((-25)(-50)) = 0.375, (12.5)(-37.5) / ((25)(-25)) = 0.75
# and (12.5)(-12.5) / ((50)(25)) = -0.125. A component measured as 1, 2 and
# 5 is then 0.375 + 1.5 - 0.625 = 1.25 there. At 0 C, given as a whole
# number, they are -150 / 1250 = -0.12, -400 / -625 = 0.64 and
# 600 / 1250 = 0.48, so the component is -0.12 + 1.28 + 2.4 = 3.56.
test drift-band-hand {the band's quadratic at one point, by hand} -body {
    set value [lindex [::rsdac::drift::quadratic {-40 -15 10} {{1 7} {2 7} {5 7}} -27.5] 0]
    list [expr {abs($value - 1.25) < 1e-12}] \
        [::rsdac::drift::quadratic {-40 -15 10} {{1 7} {2 7} {5 7}} 10] \
        [expr {abs([lindex [::rsdac::drift::quadratic {-40 -15 10} {{1 7} {2 7} {5 7}} 0] 0] - 3.56) < 1e-12}]
} -result {1 {5.0 7.0} 1}

test drift-band-points {the band's points, middle first} -body {
    ::rsdac::drift::band_points {-40 -15 10}
} -result {-15.0 -27.5 -2.5 -40.0 10.0}

test drift-band-refuse-1 {a band whose middle is not halfway is refused} -body {
    list [catch {::rsdac::drift::band_points {-40 -20 10}} message] $message
} -result {1 {the band's middle temperature must lie halfway between its ends, not at -20 C}}

test drift-band-refuse-2 {a band whose temperatures fall is refused} -body {
    list [catch {::rsdac::drift::band_points {10 -15 -40}} message] $message
} -result {1 {the band's temperatures must rise, not '10 -15 -40'}}

test drift-band-refuse-3 {the command line refuses a band of one file} -body {
    refused "*the band criterion takes 3 component files, not 1*" \
        -components [fixture_components tt_sample_17 -40.0] -criterion band -temperature {-40 -15 10}
} -result {1 1 1}

test drift-sizing-missing {a missing sizing fit is refused and nothing is written} -body {
    refused "*Pelgrom file * is missing or unreadable*" \
        -components [fixture_components tt_sample_17 -40.0] -criterion drift -window 25 \
        -temperature -40 -sizing [fresh absent.dat]
} -result {1 1 1}

# Write the committed Pelgrom data with its lines changed by a script
proc sizing_variant {name change} {
    set fh [open $::sizing r]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    return [scratch_file $name [join [apply [list {lines} $change] $lines] \n]\n]
}

test drift-sizing-garbled-1 {a sizing fit with a word for a number is refused} -body {
    set path [sizing_variant word.dat {lreplace $lines 14 14 "27 0.42 1.0 300 100.0000 sixteen 20.712 0.4723 13"}]
    refused "*line 15: 'sixteen' is not a number*" -components [fixture_components tt_sample_17 -40.0] \
        -criterion drift -window 25 -temperature -40 -sizing $path
} -result {1 1 1}

test drift-sizing-garbled-2 {a sizing fit without its 85 C runs is refused} -body {
    set path [sizing_variant cold.dat {lmap line $lines {expr {[string match "85 *" $line] ? [continue] : $line}}}]
    refused "*the data lack W/L 0.42/0.5 at 85 C*" -components [fixture_components tt_sample_17 -40.0] \
        -criterion drift -window 25 -temperature -40 -sizing $path
} -result {1 1 1}

test drift-sizing-garbled-3 {a sizing fit with a short line is refused} -body {
    set path [sizing_variant short.dat {lreplace $lines 5 5 "-40 0.42 1.2 300 100.0000"}]
    refused "*line 6: expected 9 fields*" -components [fixture_components tt_sample_17 -40.0] \
        -criterion drift -window 25 -temperature -40 -sizing $path
} -result {1 1 1}

test drift-command-refuse-1 {drift without a window is refused} -body {
    refused "*-window is required for the drift criterion*" \
        -components [fixture_components tt_sample_17 -40.0] -criterion drift -temperature -40
} -result {1 1 1}

test drift-command-refuse-2 {a window with the dnl criterion is refused} -body {
    refused "*-window serves the drift and band criteria, not dnl*" \
        -components [fixture_components tt_sample_17 -40.0] -criterion dnl -window 25
} -result {1 1 1}

test drift-command {the command line writes a drift table and its stamp} -body {
    set prefix [fresh drift]
    lassign [run calibrate -components [fixture_components ss_sample_38 85.0] -criterion drift \
        -window 12.5 -temperature 85 -out $prefix] code output
    set fh [open $prefix.stamp r]
    set stamp [read $fh]
    close $fh
    list $code [regexp {largest predicted \|DNL\| 0\.\d+ LSB at 2 points from 72.5 C to 85 C} $output] \
        [regexp -line {^criterion drift$} $stamp] [regexp -line {^window 12.5$} $stamp] \
        [regexp -line {^points 85.0 72.5$} $stamp] [regexp -line {^sigma_m 85.0 14.435332$} $stamp]
} -result {0 1 1 1 1 1}

# Judge the first five temperatures of tt sample 17, -40 C to 10 C
# The figures are those of the numpy check's tables: the drift-aware table
# made at -15 C reaches 0.353946 LSB at -40 C, and the band's table 0.327638
# LSB, the figure that its choice predicts at -40 C where it is measured.
test drift-expiry-figures {the drift and band figures of a cut sweep} -body {
    set blocks [lrange [::rsdac::expiry::read_states \
        [file join $fixtures tt_sample_17 expiry_states.txt]] 0 4]
    set result [::rsdac::drift::expiry_figures $blocks $fit]
    list [format %.6f [dict get $result dnl_drift_within_lsb]] [dict get $result drift_made_c] \
        [dict get $result drift_used_c] [format %.6f [dict get $result dnl_band_lsb]] \
        [llength [dict get $result bands]] [llength [dict get $result rows]]
} -result {0.353946 -15.0 -40.0 0.327638 1 5}

test drift-expiry-short {a sweep that spans no band is refused} -body {
    set blocks [lrange [::rsdac::expiry::read_states \
        [file join $fixtures tt_sample_17 expiry_states.txt]] 0 3]
    list [catch {::rsdac::drift::expiry_figures $blocks $fit} message] $message
} -result {1 {the sweep's 4 temperatures span no band of 50.0 C}}

cleanupTests
