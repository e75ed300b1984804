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

# Hand fit of three points at x = 1, 2 and 3 with y = 1, 3 and 2. The line has
# slope 0.5 and intercept 1, and its residuals of -0.5, 1 and -0.5 give a
# variance of 1.5 on one degree of freedom. With a mean x of 2 and squared
# deviations of x summing to 2, the slope error is sqrt(1.5 / 2) = 0.866025
# and the intercept error sqrt(1.5 (1 / 3 + 2^2 / 2)) = sqrt(3.5) = 1.870829.
test regress-three {the errors of a line through three points against the hand fit} -body {
    lmap value [::rsdac::size::regress {1 2 3} {1 3 2}] {format %.6f $value}
} -result {0.500000 1.000000 0.866025 1.870829}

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

# Write a MIM Pelgrom data file from rows of side and spread
proc mim_data {name rows} {
    set text "# temp_c w_um l_um plates mean_ff sigma_pct seed\n"
    set seed 1
    foreach row $rows {
        lassign $row side sigma
        append text "27 $side $side 2000 [expr {2.0 * ($side + 0.15) ** 2}] $sigma $seed\n"
        incr seed
    }
    return [scratch_file $name $text]
}

# Give rows that follow sigma = A / (s + d) exactly
proc mim_rows {coefficient edge sides} {
    lmap side $sides {list $side [expr {$coefficient / ($side + $edge)}]}
}

set sides {1 1.5 2 3 4 6 8 10}

# Fit the MIM data of a list of rows at 27 C
proc mim_fit {name rows} {
    ::rsdac::size::fit_mim [::rsdac::size::read_mim [mim_data $name $rows]] 27
}

test mim-fit-1 {a synthetic MIM set with known A and edge is recovered} -body {
    set fit [mim_fit mim_known.dat [mim_rows 0.47 0.15 $sides]]
    list [format %.5f [dict get $fit a_pct_um]] [format %.5f [dict get $fit edge_um]] \
        [expr {[dict get $fit a_high_pct_um] - [dict get $fit a_low_pct_um] < 1e-9}]
} -result {0.47000 0.15000 1}

# Hand fit of two sizes: sides 1 and 5 um at 0.40 % and 0.09 % give 1 / sigma
# of 2.5 and 11.111, a slope of 8.6111 / 4 = 2.15278 and an intercept of
# 0.34722, so A = 1 / 2.15278 = 0.46452 % um and d = 0.34722 / 2.15278 =
# 0.16129 um.
test mim-fit-2 {A and the edge of two sizes against the hand fit} -body {
    set fit [mim_fit mim_two.dat {{1 0.40} {5 0.09}}]
    list [format %.5f [dict get $fit a_pct_um]] [format %.5f [dict get $fit edge_um]]
} -result {0.46452 0.16129}

test mim-fit-3 {a MIM fit with one size is refused} -body {
    list [catch {mim_fit mim_one.dat {{2 0.22}}} message] $message
} -result {1 {a MIM fit at 27 C needs two sizes or more, not 1}}

test mim-fit-4 {a side given twice is refused} -body {
    list [catch {mim_fit mim_twice.dat {{2 0.22} {4 0.11} {2 0.21}}} message] $message
} -result {1 {the data hold one side twice at 27 C}}

test mim-fit-5 {the smallest and largest sides are found in either order} -body {
    set rows [mim_rows 0.47 0.15 $sides]
    set forward [mim_fit mim_forward.dat $rows]
    set backward [mim_fit mim_backward.dat [lreverse $rows]]
    list [dict get $forward smallest_side_um] [dict get $forward largest_side_um] \
        [dict get $backward smallest_side_um] [dict get $backward largest_side_um] \
        [format %.6f [expr {abs([dict get $forward a_pct_um] - [dict get $backward a_pct_um])}]]
} -result {1 10 1 10 0.000000}

test mim-fit-6 {a spread that grows with the side is refused} -body {
    list [catch {mim_fit mim_rising.dat {{1 0.1} {4 0.4}}} message] \
        [string match "*does not fall with the plate's side*" $message]
} -result {1 1}

# Hand fit of three sides, 2, 5 and 10 um at 0.4, 0.2 and 0.1 %. Weighted by
# the square of the spread, 1 / sigma gives a slope of 77/85, an intercept of
# 56/85 and a residual of 1/425 on one degree of freedom, so d = 8/11 =
# 0.72727 um. The intercept's variance of 264/7225, the slope's of 21/7225
# and their covariance of -62/7225 give d a variance of (104/2057) / (77/85)^2
# and an error of 0.24821 um. With t = 12.706 the edge lies from -2.42654 um
# to 3.88109 um.
test mim-fit-7 {the edge's bounds of three sides against the hand fit} -body {
    set fit [mim_fit mim_three.dat {{2 0.4} {5 0.2} {10 0.1}}]
    lmap name {edge_um edge_low_um edge_high_um} {format %.5f [dict get $fit $name]}
} -result {0.72727 -2.42654 3.88109}

test mim-read-1 {a garbled MIM line is refused} -body {
    set path [scratch_file mim_garbled.dat "27 1 1 2000 2.645 0.41 1\n27 4 4 2000 34.4 0.11% 2\n"]
    list [catch {::rsdac::size::read_mim $path} message] \
        [string match "*line 2: '0.11%' is not a number*" $message]
} -result {1 1}

test mim-read-2 {a missing MIM data file is refused} -body {
    lassign [run size -device cap_mim_m3_1 -data [fresh mim_absent.dat] -target 0.16 -temp 27] \
        code output
    list $code [string match "*missing or unreadable*" $output]
} -result {1 1}

test mim-read-3 {a plate that is not square is refused} -body {
    set path [scratch_file mim_oblong.dat "27 1 2 2000 5.3 0.3 1\n"]
    list [catch {::rsdac::size::read_mim $path} message] [string match "*square plates*" $message]
} -result {1 1}

test mim-read-4 {a zero spread is refused} -body {
    set path [scratch_file mim_zero.dat "27 1 1 2000 2.645 0 1\n27 4 4 2000 34.4 0.11 2\n"]
    list [catch {::rsdac::size::read_mim $path} message] [string match "*must be above zero*" $message]
} -result {1 1}

test mim-read-5 {a line with a field missing is refused} -body {
    set path [scratch_file mim_short.dat "27 1 1 2000 2.645 1\n"]
    list [catch {::rsdac::size::read_mim $path} message] [string match "*expected 7 fields*" $message]
} -result {1 1}

test mim-predict-1 {a side just under the data's smallest is refused} -body {
    set fit [mim_fit mim_range.dat [mim_rows 0.47 0.15 $sides]]
    list [catch {::rsdac::size::predict_mim $fit 0.99 0.99} message] \
        [string match "*outside the data's*" $message] \
        [format %.5f [::rsdac::size::predict_mim $fit 1.0 1.0]]
} -result {1 1 0.40870}

# With A = 0.47 % um and d = 0.15 um the smallest legal plate of 1 um gives
# 0.40870 %. A target just above that clamps the unit there, one just below
# needs a larger plate.
foreach {name factor side clamped} {above 1.001 1.0 1 below 0.999 1.01 0} {
    test mim-choose-$name "a target of $factor times the smallest plate's spread" -body {
        set fit [mim_fit mim_choose.dat [mim_rows 0.47 0.15 $sides]]
        set target [expr {$factor * [::rsdac::size::predict_mim $fit 1.0 1.0] / 100.0}]
        set choice [::rsdac::size::choose_mim $fit $target]
        list [dict get $choice chosen_side_um] [dict get $choice clamped]
    } -result [list $side $clamped]
}

test mim-choose-far {a target that needs a plate past the data is refused} -body {
    set fit [mim_fit mim_far.dat [mim_rows 0.47 0.15 $sides]]
    list [catch {::rsdac::size::choose_mim $fit 0.0001} message] \
        [string match "*needs a side above the data's largest*" $message]
} -result {1 1}

test mim-choose-target {a target of exactly 1 is refused} -body {
    set fit [mim_fit mim_whole.dat [mim_rows 0.47 0.15 $sides]]
    list [catch {::rsdac::size::choose_mim $fit 1} message] \
        [string match "*target must be a fraction between 0 and 1*" $message]
} -result {1 1}

# The fit gives 0.47 / 4.15 = 0.113253 % at 4 um. Hand values that put the fit
# 4.9 % and 5.1 % above or below them lie just inside and just outside 5 %.
foreach {name ratio expected} {high_in 1.049 0 high_out 1.051 1 low_in 0.951 0 low_out 0.949 1} {
    test mim-hand-$name "a fit $ratio times the hand value" -body {
        set fit [mim_fit mim_hand.dat [mim_rows 0.47 0.15 $sides]]
        set hand [expr {[::rsdac::size::predict_mim $fit 4 4] / $ratio}]
        catch {::rsdac::size::compare_mim $fit 4 $hand 5}
    } -result $expected
}

test mim-hand-garbled {a hand value that is not a number is refused} -body {
    set fit [mim_fit mim_hand_word.dat [mim_rows 0.47 0.15 $sides]]
    list [catch {::rsdac::size::compare_mim $fit 4 0.11% 5} message] \
        [string match "*must be a spread above zero*" $message]
} -result {1 1}

# The kit's own expression gives 0.47 % um / (4 um + 0.15 um) = 0.11325 % at a
# 4 um plate, from sw_mm_cmim and sw_cap_mim_dw of its models.
test mim-committed {the committed MIM fit meets the hand value at 4 um within 5 %} -body {
    set fit [::rsdac::size::fit_mim \
        [::rsdac::size::read_mim [file join $root doc sizing mim.dat]] 27]
    set choice [::rsdac::size::compare_mim $fit 4 0.11325 5]
    list [expr {abs([dict get $choice hand_error_pct]) < 5}] \
        [dict get [::rsdac::size::choose_mim $fit 0.16] chosen_side_um] \
        [dict get [::rsdac::size::choose_mim $fit 0.16] clamped]
} -result {1 1.0 1}

test mim-rule {the smallest MIM side is the kit's capm.1 rule} -body {
    set pdk [kit_root]
    set fh [open [file join $pdk sky130A libs.tech klayout drc sky130A.lydrc] r]
    set text [read $fh]
    close $fh
    regexp {capm\.width\(([0-9.]+), euclidian\)\.output\("capm\.1"} $text -> rule
    list $rule [dict get $::rsdac::netlist::kits sky130 cap_mim_m3_1 wmin]
} -result {1.0 1.0}

# Write a MIM run's log with plates of given capacitances at 1 MHz
proc mim_log {name capacitances {frequency 1.000000e+06}} {
    set text "frequency = $frequency,0.000000e+00\n"
    set index 1
    foreach capacitance $capacitances {
        set imaginary [format %.6e [expr {2 * acos(-1) * 1e6 * $capacitance}]]
        append text "v.xa.x1.x1.vm$index#branch = 0.000000e+00,$imaginary\n"
        incr index
    }
    return [scratch_file $name $text]
}

test mim-parse-1 {plate capacitances are read back from their currents} -setup {
    set saved $::rsdac::pelgrom::mim_plates
    set ::rsdac::pelgrom::mim_plates 3
} -body {
    set values [::rsdac::pelgrom::parse_mim [mim_log mim_three.log {2.6e-15 2.7e-15 2.8e-15}]]
    lmap value $values {format %.4g $value}
} -cleanup {
    set ::rsdac::pelgrom::mim_plates $saved
} -result {2.6e-15 2.7e-15 2.8e-15}

test mim-parse-2 {a MIM log with too few plates is refused} -body {
    set path [mim_log mim_short.log {2.6e-15 2.7e-15}]
    list [catch {::rsdac::pelgrom::parse_mim $path} message] [string match "*holds 2 plate*" $message]
} -result {1 1}

test mim-parse-3 {a MIM log without its frequency is refused} -body {
    set path [scratch_file mim_nofrequency.log "v.xa.x1.x1.vm1#branch = 0,1.6e-08\n"]
    list [catch {::rsdac::pelgrom::parse_mim $path} message] [string match "*no ac frequency*" $message]
} -result {1 1}

test mim-parse-4 {a garbled plate current is refused} -body {
    set path [scratch_file mim_garbled.log "frequency = 1e6,0\nv.xa.x1.x1.vm1#branch = 0,1.6e-08x\n"]
    list [catch {::rsdac::pelgrom::parse_mim $path} message] [string match "*no plain number*" $message]
} -result {1 1}

test mim-parse-5 {a plate with a negative capacitance is refused} -body {
    set path [scratch_file mim_negative.log "frequency = 1e6,0\nv.xa.x1.x1.vm1#branch = 0,-1.6e-08\n"]
    list [catch {::rsdac::pelgrom::parse_mim $path} message] [string match "*no positive capacitance*" $message]
} -result {1 1}

test mim-device {a device without a Pelgrom bench is refused} -body {
    lassign [run pelgrom -device nokit_cap -folder [fresh nokit_pelgrom]] code output
    list $code [string match "*has no Pelgrom bench*" $output]
} -result {1 1}

cleanupTests
