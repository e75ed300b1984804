# Pelgrom fit and sizing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Write a Pelgrom data file from rows of temp, W, L, sigma and gm/Id
proc pelgrom_data {name rows} {
    set text "# temp_c w_um l_um devices mean_na sigma_pct gm_id_per_v vg_v seed\n"
    set seed 1
    foreach row $rows {
        lassign $row temp w l sigma gm_id
        append text "$temp $w $l 300 100.0 $sigma $gm_id 0.48 $seed\n"
        incr seed
    }
    return [scratch_file $name $text]
}

# Give rows that follow sigma = 100 gm/Id A_Vt / sqrt(W L) exactly
proc ideal_rows {temp a_vt sizes} {
    lmap size $sizes {
        lassign $size w l gm_id
        list $temp $w $l [expr {100.0 * $gm_id * $a_vt / sqrt($w * $l)}] $gm_id
    }
}

set sizes {{0.42 0.5 22} {0.42 1.0 20.7} {0.42 2.0 19} {0.42 4.0 16} {0.42 8.0 12.3}}

test fit-1 {a synthetic set with known A_Vt is recovered} -body {
    set points [::rsdac::size::read [pelgrom_data known.dat [ideal_rows 27 0.005 $sizes]]]
    set fit [::rsdac::size::fit $points 27]
    list [format %.4f [dict get $fit a_vt_mv_um]] [dict get $fit beta_resolved] \
        [expr {[dict get $fit a_vt_error_mv_um] < 1e-6}]
} -result {5.0000 0 1}

# Hand fit of two sizes: 0.42/1 at 18.6 % and 0.42/4 at 6.7 % give
# A = sqrt(18.6 sqrt(0.42) x 6.7 sqrt(1.68)) = sqrt(12.054 x 8.684) = 10.231 % um.
test fit-2 {the plain A of two sizes against the hand fit} -body {
    set path [pelgrom_data two.dat {{27 0.42 1.0 18.6 20} {27 0.42 4.0 6.7 16}}]
    format %.3f [dict get [::rsdac::size::fit [::rsdac::size::read $path] 27] a_pct_um]
} -result 10.231

test fit-3 {a size missing at one temperature is refused} -body {
    set rows [concat [ideal_rows 27 0.005 $sizes] [ideal_rows 85 0.005 [lrange $sizes 1 end]]]
    set points [::rsdac::size::read [pelgrom_data gap.dat $rows]]
    list [catch {::rsdac::size::fit $points 85} message] $message
} -result {1 {the data lack W/L 0.42/0.5 at 85 C}}

test fit-4 {a fit with one size is refused} -body {
    set points [::rsdac::size::read [pelgrom_data one.dat [ideal_rows 27 0.005 [lrange $sizes 0 0]]]]
    list [catch {::rsdac::size::fit $points 27} message] $message
} -result {1 {a fit at 27 C needs two sizes or more, not 1}}

test fit-5 {a garbled line is refused} -body {
    set path [scratch_file garbled.dat "27 0.42 1.0 300 100.0 18.6 20 0.48 1\n27 0.42 4.0 300 100.0 6.7% 16 0.48 2\n"]
    list [catch {::rsdac::size::read $path} message] [string match "*line 2: '6.7%' is not a number*" $message]
} -result {1 1}

test fit-6 {a missing data file is refused} -body {
    lassign [run size -data [fresh absent.dat] -target 0.15 -temp 27] code output
    list $code [string match "*missing or unreadable*" $output]
} -result {1 1}

test fit-7 {the smallest and largest sizes are found in either order} -body {
    set rows [ideal_rows 27 0.005 $sizes]
    set forward [::rsdac::size::fit [::rsdac::size::read [pelgrom_data forward.dat $rows]] 27]
    set backward [::rsdac::size::fit [::rsdac::size::read [pelgrom_data backward.dat [lreverse $rows]]] 27]
    list [dict get $forward smallest_area_um2] [dict get $forward largest_area_um2] \
        [dict get $backward smallest_area_um2] [dict get $backward largest_area_um2]
} -result {0.21 3.36 0.21 3.36}

test choose-1 {a width just past the kit minimum is refused} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data narrow.dat [ideal_rows 27 0.005 $sizes]]] 27]
    list [catch {::rsdac::size::choose $fit 0.15 0.41 2.0} message] \
        [string match "*below the nfet_01v8_lvt minimum*" $message] \
        [dict get [::rsdac::size::choose $fit 0.15 0.42 2.0] chosen_w]
} -result {1 1 0.42}

# With A_Vt = 5 mV um, gm/Id runs from 20.7 at L = 1 to 19 at L = 2 in log L,
# so the spread at 0.42/L falls through 15 % between those lengths.
test choose-2 {the chosen length is the shortest that meets the target} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data target.dat [ideal_rows 27 0.005 $sizes]]] 27]
    set choice [::rsdac::size::choose $fit 0.15 0.42 2.0]
    set l [dict get $choice chosen_l]
    set shorter [::rsdac::size::predict $fit 0.42 [expr {$l - 0.01}]]
    list [expr {[dict get $choice predicted_sigma_pct] <= 15.0}] [expr {$shorter > 15.0}] \
        [expr {$l > 1.0 && $l < 2.0}]
} -result {1 1 1}

test choose-3 {a gate over the area budget is refused} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data budget.dat [ideal_rows 27 0.005 $sizes]]] 27]
    list [catch {::rsdac::size::choose $fit 0.05 0.42 1.0} message] [string match "*over the unit's*" $message]
} -result {1 1}

# With an exact fit the band is only the sampling error, 2 m / sqrt(598) =
# 0.0818 m for 300 devices. So 1.08 P and 0.93 P pass, while 1.10 P and 0.92 P
# lie just outside, on either side of the prediction P.
foreach {name factor expected} {high_in 1.08 0 high_out 1.10 1 low_in 0.93 0 low_out 0.92 1} {
    test check-$name "a fresh spread of $factor times the prediction" -body {
        set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data check.dat [ideal_rows 27 0.005 $sizes]]] 27]
        set choice [::rsdac::size::choose $fit 0.15 0.42 2.0]
        set measured [expr {$factor * [dict get $choice predicted_sigma_pct]}]
        set fresh [pelgrom_data fresh.dat [list [list 27 0.42 [dict get $choice chosen_l] $measured 20]]]
        catch {::rsdac::size::check [::rsdac::size::read $fresh] 27 $choice}
    } -result $expected
}

test check-missing {a fresh run of another size is refused} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data other.dat [ideal_rows 27 0.005 $sizes]]] 27]
    set choice [::rsdac::size::choose $fit 0.15 0.42 2.0]
    set fresh [pelgrom_data other_fresh.dat {{27 0.42 9.0 15 20}}]
    list [catch {::rsdac::size::check [::rsdac::size::read $fresh] 27 $choice} message] \
        [string match "*hold no run of*" $message]
} -result {1 1}

test read-zero {a zero spread in the data is refused} -body {
    set path [pelgrom_data zero.dat {{27 0.42 1.0 0 20} {27 0.42 4.0 6.7 16}}]
    list [catch {::rsdac::size::read $path} message] [string match "*must be above zero*" $message]
} -result {1 1}

test read-zero-width {a zero width in the data is refused} -body {
    set path [pelgrom_data zero_width.dat {{27 0 1.0 10 20} {27 0.42 4.0 6.7 16}}]
    list [catch {::rsdac::size::read $path} message] [string match "*must be above zero*" $message]
} -result {1 1}

test choose-target-1 {a target of exactly 1 is refused} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data whole.dat [ideal_rows 27 0.005 $sizes]]] 27]
    list [catch {::rsdac::size::choose $fit 1 0.42 2.0} message] \
        [string match "*target must be a fraction between 0 and 1*" $message]
} -result {1 1}

# A target met exactly at the data's shortest length may need an L below the
# data, so it is refused like one met with room to spare.
test choose-boundary {a target met exactly at the shortest length is refused} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data edge.dat [ideal_rows 27 0.005 $sizes]]] 27]
    set predicted [::rsdac::size::predict $fit 0.42 0.5]
    set target [expr {$predicted / 100.0}]
    list [expr {$target * 100 == $predicted}] [catch {::rsdac::size::choose $fit $target 0.42 2.0} message] \
        [string match "*needs L below the data's shortest*" $message]
} -result {1 1 1}

# gm/Id at W = 0.84 is 10 at every length and at W = 0.42 is 20, so a
# prediction at 0.84 must read 0.84's own rows alone.
test predict-width {a prediction reads only the rows of its own width} -body {
    set rows [concat [ideal_rows 27 0.005 $sizes] \
        [ideal_rows 27 0.005 {{0.84 0.5 10} {0.84 1.0 10} {0.84 2.0 10} {0.84 4.0 10} {0.84 8.0 10}}]]
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data widths.dat $rows]] 27]
    set alone [::rsdac::size::fit [::rsdac::size::read [pelgrom_data wide_only.dat \
        [ideal_rows 27 0.005 {{0.84 0.5 10} {0.84 1.0 10} {0.84 2.0 10} {0.84 4.0 10} {0.84 8.0 10}}]]] 27]
    format %.6f [expr {[::rsdac::size::predict $fit 0.84 3.0] / [::rsdac::size::predict $alone 0.84 3.0]}]
} -result 1.000000

test check-narrower {a fresh run of a narrower device is not taken as the chosen one} -body {
    set fit [::rsdac::size::fit [::rsdac::size::read [pelgrom_data narrower.dat [ideal_rows 27 0.005 $sizes]]] 27]
    set choice [::rsdac::size::choose $fit 0.15 0.42 2.0]
    set fresh [pelgrom_data narrower_fresh.dat [list [list 27 0.30 [dict get $choice chosen_l] 15 20]]]
    list [catch {::rsdac::size::check [::rsdac::size::read $fresh] 27 $choice} message] \
        [string match "*hold no run of*" $message]
} -result {1 1}

test spread-1 {the relative spread against a hand calculation} -body {
    # Values 90, 100, 110: mean 100, sample deviation sqrt(200 / 2) = 10, so 10 %.
    lmap value [::rsdac::pelgrom::spread {90 100 110}] {format %.6f $value}
} -result {100.000000 0.100000}

test parse-1 {a log that stopped before gm/Id is refused} -body {
    set path [scratch_file stopped.log "vg = 4.9e-01\nv.xa.x1.vm1#branch = 1e-07\n"]
    list [catch {::rsdac::pelgrom::parse $path} message] [string match "*did not finish*" $message]
} -result {1 1}

test parse-2 {a log with too few devices is refused} -body {
    set path [scratch_file short.log "vg = 4.9e-01\nv.xa.x1.vm1#branch = 1e-07\ngm_id = 19.8\n"]
    list [catch {::rsdac::pelgrom::parse $path} message] [string match "*holds 1 device currents*" $message]
} -result {1 1}

cleanupTests
