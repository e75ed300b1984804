# Monte Carlo summary of the lin and dc benches

namespace eval ::rsdac::mc200 {
    # List the figures of each sample
    # Each is the figure, its unit, the bench that gives it and the end that
    # is worst. inl_cal_lsb is no printed figure: the summary predicts it
    # from the run's components and table, as lin-figures predicts DNL.
    variable figures {
        dnl_cal_lsb       LSB lin greatest
        inl_cal_lsb       LSB lin greatest
        h8_bits           bit lin least
        h10_bits          bit lin least
        superposition_lsb LSB lin greatest
        dnl_uncal_lsb     LSB lin greatest
        ifs_ua            uA  dc  both
    }

    # Name the lin figures read from each post script's output
    variable printed {dnl_cal_lsb h8_bits h10_bits superposition_lsb dnl_uncal_lsb
        dnl_predicted_lsb}

    # Count the bins of each histogram
    variable bins 20

    # Name the files written
    variable samples_file samples.txt
    variable summary_file summary.md
    variable script_file mc200.gp

    # Allow for the six digits that lin-figures prints
    variable printed_tolerance 1e-5
}

# Read the figures of a lin run's post script
# Every line must read 'name = value', so the refusal of a failed post
# script, which it prints in place of its figures, is refused in turn. Each
# name asked for must be given once, as a finite number.
proc ::rsdac::mc200::read_post {path names} {
    if {![file isfile $path]} {
        ::rsdac::refuse "$path is missing, so the run's post script did not run"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set result {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            ::rsdac::refuse "$path line $number: '$line' is no figure, so the post script\
                failed or its output is garbled"
        }
        if {[dict exists $result $name]} {
            ::rsdac::refuse "$path line $number: $name is given twice"
        }
        dict set result $name $value
    }
    return [numbers $path $result $names]
}

# Read the full scale of a dc run
# ngspice's log holds much else, so only the lines that begin with the
# figure's name are read, and there must be one.
proc ::rsdac::mc200::read_dc {path} {
    if {![file isfile $path]} {
        ::rsdac::refuse "$path is missing, so the dc run did not run"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set found [regexp -all -inline -line {^ifs_ua\s*=.*$} $text]
    if {[llength $found] != 1} {
        ::rsdac::refuse "$path holds [llength $found] lines of ifs_ua, where one belongs"
    }
    if {![regexp {^ifs_ua\s*=\s*(\S+)$} [lindex $found 0] -> value]} {
        ::rsdac::refuse "$path: '[lindex $found 0]' is no figure line"
    }
    return [numbers $path [dict create ifs_ua $value] ifs_ua]
}

# Keep the named figures, each a finite number
proc ::rsdac::mc200::numbers {path figures names} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            ::rsdac::refuse "$path gives no $name"
        }
        set value [dict get $figures $name]
        if {![regexp $::rsdac::files::number $value] || abs(double($value)) > 1e300} {
            ::rsdac::refuse "$path: $name = '$value' is not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Find the runs of one bench
# signoff names each run's folder CORNER_temp_TEMP_sample_N. Gives the
# corner, the temperature and a dict from sample to folder. A folder of
# another name, or of another corner or temperature, is refused.
proc ::rsdac::mc200::runs {folder bench} {
    set where [file join $folder $bench]
    if {![file isdirectory $where]} {
        ::rsdac::refuse "$folder holds no $bench runs"
    }
    set result [dict create]
    set points {}
    foreach path [lsort -dictionary [glob -nocomplain -directory $where *]] {
        set name [file tail $path]
        if {![file isdirectory $path]
                || ![regexp {^(\w+)_temp_([-0-9.]+)_sample_([0-9]+)$} $name -> corner temp sample]} {
            ::rsdac::refuse "$where/$name is no run folder of the form CORNER_temp_TEMP_sample_N"
        }
        lappend points [list $corner [format %g $temp]]
        dict set result [scan $sample %d] $path
    }
    set points [lsort -unique $points]
    if {[llength $points] > 1} {
        ::rsdac::refuse "$where holds runs at [llength $points] corners and temperatures;\
            a summary takes one"
    }
    if {![llength $points]} {
        ::rsdac::refuse "$where holds no runs"
    }
    lassign [lindex $points 0] corner temp
    return [list $corner $temp $result]
}

# Predict the linearity of a lin run from its components and table
# The stamp must hold the table to the components, as lin-figures asks.
# Gives the central codes' DNL and INL in end-point LSB, the levels of
# codes 0 to 255 and the largest |DNL| and |INL|.
proc ::rsdac::mc200::predict {folder} {
    set bits $::rsdac::lin::bits
    lassign [::rsdac::lin::components [::rsdac::lin::read_states \
        [file join $folder $::rsdac::lin::states_file]]] off currents
    lassign [::rsdac::lin::read_table [file join $folder $::rsdac::lin::table_file]] numbers rom
    ::rsdac::lin::check_stamp [file join $folder $::rsdac::lin::stamp_file] $rom $currents
    set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 [expr {(1 << $bits) - 1}]]]
    set result [::rsdac::metrics::linearity $levels $bits $::rsdac::lin::delta]
    dict set result levels $levels
    return $result
}

# Sample the swept codes of a lin run
# Gives each swept code's current, the measured DNL of each swept pair and
# the measured INL of each swept code, both in the LSB of the measured end
# codes, as lin-figures takes them.
proc ::rsdac::mc200::swept {folder levels} {
    lassign [::rsdac::metrics::central $::rsdac::lin::bits $::rsdac::lin::delta] low high
    set codes [::rsdac::lin::read_sequence [file join $folder $::rsdac::lin::sequence_file]]
    ::rsdac::lin::check_clock [file join $folder $::rsdac::lin::clock_file]
    set wave_path [file join $folder lin_wave.txt]
    set wave [::rsdac::lin::read_wave $wave_path]
    set lsb [expr {([lindex $levels $high] - [lindex $levels $low]) / ($high - $low)}]
    set measured [::rsdac::lin::sampled $wave $codes $lsb $wave_path]
    foreach code [list $low $high] {
        if {![dict exists $measured $code]} {
            ::rsdac::refuse "$folder did not sweep end code $code"
        }
    }
    set measured_lsb [expr {([dict get $measured $high] - [dict get $measured $low]) / ($high - $low)}]
    set dnl {}
    set inl {}
    foreach code [lsort -integer [dict keys $measured]] {
        set current [dict get $measured $code]
        if {$code >= $low && $code <= $high} {
            lappend inl $code [expr {($current - [dict get $measured $low]) / $measured_lsb \
                - ($code - $low)}]
        }
        set next [expr {$code + 1}]
        if {$code >= $low && $code < $high && [dict exists $measured $next]} {
            lappend dnl $code [expr {([dict get $measured $next] - $current) / $measured_lsb - 1.0}]
        }
    }
    return [dict create currents $measured dnl $dnl inl $inl]
}

# Read every sample of a folder of runs
# The folder is signoff sim's spec folder, with the lin and dc runs of
# samples 1 to count at one corner and temperature. Any run missing,
# failed or garbled refuses the whole folder.
proc ::rsdac::mc200::gather {folder count} {
    variable printed
    if {![string is integer -strict $count] || $count < 1} {
        ::rsdac::refuse "-samples must be a whole number of at least 1, not '$count'"
    }
    lassign [runs $folder lin] corner temp lin
    lassign [runs $folder dc] dc_corner dc_temp dc
    if {$dc_corner ne $corner || $dc_temp != $temp} {
        ::rsdac::refuse "the lin runs are at $corner and $temp C, the dc runs at $dc_corner and\
            $dc_temp C"
    }
    foreach bench {lin dc} {
        set found [set $bench]
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $found $sample]} {
                ::rsdac::refuse "the $bench run of sample $sample is missing from\
                    [file join $folder $bench]"
            }
        }
        foreach sample [dict keys $found] {
            if {$sample < 1 || $sample > $count} {
                ::rsdac::refuse "[file join $folder $bench] holds sample $sample, outside the\
                    $count samples asked for"
            }
        }
    }

    # Read each sample's figures and predict its INL
    set rows {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set run [dict get $lin $sample]
        set post [file join $run post.log]
        set row [read_post $post $printed]
        set prediction [predict $run]
        set printed_dnl [dict get $row dnl_predicted_lsb]
        if {abs([dict get $prediction dnl_max] - $printed_dnl)
                > $::rsdac::mc200::printed_tolerance * max(1.0, $printed_dnl)} {
            ::rsdac::refuse [format "%s: the run's table predicts |DNL| %.6g LSB, but its post\
                script printed %.6g LSB" $run [dict get $prediction dnl_max] $printed_dnl]
        }
        dict set row inl_cal_lsb [dict get $prediction inl_max]
        set row [dict merge $row [read_dc [file join [dict get $dc $sample] run.log]]]
        dict set row sample $sample
        lappend rows $row
        if {$sample % 50 == 0 || $sample == $count} {
            puts "rsdac mc-summary: read $sample of $count samples"
            flush stdout
        }
    }
    return [dict create corner $corner temp $temp rows $rows lin $lin]
}

# Give the figures' names
proc ::rsdac::mc200::names {} {
    variable figures
    return [lmap {figure unit bench worst} $figures {set figure}]
}

# Give a figure's unit
proc ::rsdac::mc200::unit {name} {
    variable figures
    foreach {figure unit bench worst} $figures {
        if {$figure eq $name} {
            return $unit
        }
    }
    error "no figure $name"
}

# Give the least, greatest and mean of one figure
# Ties keep the earlier sample, so the result does not hang on the order of
# equal values.
proc ::rsdac::mc200::extremes {rows name} {
    if {![llength $rows]} {
        ::rsdac::refuse "no samples to summarise"
    }
    set first [lindex $rows 0]
    set least [dict get $first $name]
    set least_sample [dict get $first sample]
    set greatest $least
    set greatest_sample $least_sample
    set sum 0.0
    foreach row $rows {
        set value [dict get $row $name]
        set sum [expr {$sum + $value}]
        if {$value < $least} {
            set least $value
            set least_sample [dict get $row sample]
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_sample [dict get $row sample]
        }
    }
    return [dict create least $least least_sample $least_sample greatest $greatest \
        greatest_sample $greatest_sample mean [expr {$sum / [llength $rows]}]]
}

# Summarise every figure
# The worst sample is the one of the largest calibrated |DNL|.
proc ::rsdac::mc200::summarise {rows} {
    variable figures
    set result {}
    foreach {name unit bench worst} $figures {
        dict set result $name [extremes $rows $name]
    }
    return $result
}

# Write the samples file
# The header names the run, and each line holds one sample's figures.
proc ::rsdac::mc200::samples_text {source run rows} {
    set names [names]
    set lines [list "# Written by rsdac mc-summary from the runs in $source"]
    foreach key {commit command corner temp samples} {
        lappend lines "$key = [dict get $run $key]"
    }
    lappend lines [join [concat sample $names]]
    foreach row $rows {
        lappend lines [join [concat [dict get $row sample] [lmap name $names {
            format %.6g [dict get $row $name]
        }]]]
    }
    return [join $lines \n]\n
}

# Read a samples file
# Gives the run's dict and the rows. The samples must run from 1 to the
# count in the header, each with every figure as a finite number.
proc ::rsdac::mc200::read_samples {path} {
    set names [names]
    set run {}
    set rows {}
    set columns {}
    foreach {number line} [::rsdac::files::lines $path samples] {
        if {![llength $columns] && [regexp {^(\w+) = (.+)$} $line -> key value]} {
            dict set run $key $value
            continue
        }
        if {![llength $columns]} {
            set columns [concat sample $names]
            if {$line ne [join $columns]} {
                ::rsdac::refuse "$path line $number: expected the columns '[join $columns]',\
                    found '$line'"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            ::rsdac::refuse "$path line $number: expected [llength $columns] columns, found '$line'"
        }
        set row [dict create]
        foreach name $columns word $words {
            if {![regexp $::rsdac::files::number $word] || abs(double($word)) > 1e300} {
                ::rsdac::refuse "$path line $number: $name = '$word' is not a finite number"
            }
            dict set row $name [expr {double($word)}]
        }
        dict set row sample [expr {int([dict get $row sample])}]
        if {[dict get $row sample] != [llength $rows] + 1} {
            ::rsdac::refuse "$path line $number: sample [dict get $row sample] where sample\
                [expr {[llength $rows] + 1}] belongs"
        }
        lappend rows $row
    }
    foreach key {commit command corner temp samples} {
        if {![dict exists $run $key]} {
            ::rsdac::refuse "$path has no '$key = ...' line in its header"
        }
    }
    if {[dict get $run samples] != [llength $rows]} {
        ::rsdac::refuse "$path holds [llength $rows] samples, where its header gives\
            [dict get $run samples]"
    }
    return [list $run $rows]
}

# Name a run in one line
proc ::rsdac::mc200::run_line {run} {
    return "[dict get $run samples] samples at [dict get $run corner] and\
        [dict get $run temp] C, commit [dict get $run commit], `[dict get $run command]`"
}

# Give the summary table's lines
# The worst of each figure is marked in bold.
proc ::rsdac::mc200::table_lines {summary} {
    variable figures
    set lines [list "| figure | unit | mean | least (sample) | greatest (sample) |" \
        "|---|---|---|---|---|"]
    foreach {name unit bench worst} $figures {
        set entry [dict get $summary $name]
        set least [format "%.6g (%d)" [dict get $entry least] [dict get $entry least_sample]]
        set greatest [format "%.6g (%d)" [dict get $entry greatest] [dict get $entry greatest_sample]]
        if {$worst in {least both}} {
            set least "**$least**"
        }
        if {$worst in {greatest both}} {
            set greatest "**$greatest**"
        }
        lappend lines [format "| %s | %s | %.6g | %s | %s |" $name $unit [dict get $entry mean] \
            $least $greatest]
    }
    return $lines
}

# Write the summary page
proc ::rsdac::mc200::summary_text {run summary worst} {
    set lines [list "# rs_idac8 200-sample run" "" \
        "This page is generated by `make mc200`, which runs `rsdac mc-summary` on the runs;\
        do not edit it." "" \
        "The lin and dc benches ran on [dict get $run samples] fixed-seed mismatch samples of the\
        extracted block at [dict get $run corner] and [dict get $run temp] C. The worst end of\
        each figure is in bold. inl_cal_lsb is predicted from each run's measured components and\
        table. h8, h10 and dnl_uncal come from the measured components by superposition, and\
        dnl_cal is the larger of the swept and the predicted |DNL|." ""]
    lappend lines {*}[table_lines $summary] "" "Run: [run_line $run]." "" \
        "!\[calibrated DNL over the samples\](dnl_cal.png)" "" \
        "!\[H8 over the samples\](h8.png)" "" \
        "!\[full scale over the samples\](full_scale.png)" "" \
        "Sample $worst has the largest calibrated \\|DNL\\|. Its DNL and INL below are predicted\
        from its measured components and its table, and the points are the codes that its run\
        swept." "" \
        "!\[DNL and INL of sample $worst\](worst_linearity.png)"
    return [join $lines \n]\n
}

# Count values into bins of equal width
# Gives the width and a list of each bin's centre and count. Values that
# are all equal fall into one bin of unit width about them.
proc ::rsdac::mc200::histogram {values count} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        return [list 1.0 [list [list $low [llength $values]]]]
    }
    set width [expr {double($high - $low) / $count}]
    set counts [lrepeat $count 0]
    foreach value $values {
        set bin [expr {min(int(($value - $low) / $width), $count - 1)}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set result {}
    for {set bin 0} {$bin < $count} {incr bin} {
        lappend result [list [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]]
    }
    return [list $width $result]
}

# Write the plot data and the gnuplot script
# The script draws each PNG into out. Each plot carries its run's commit in
# its footer, because a PNG has no first line to name it.
proc ::rsdac::mc200::plots {folder out run rows worst prediction sweep} {
    variable bins
    variable script_file
    set footer "made by make mc200 at commit [dict get $run commit]: [llength $rows] samples at\
        [dict get $run corner] and [dict get $run temp] C"

    # Write the histograms
    set widths {}
    foreach {name file} {dnl_cal_lsb dnl_cal h8_bits h8 ifs_ua full_scale} {
        lassign [histogram [lmap row $rows {dict get $row $name}] $bins] width counts
        dict set widths $file $width
        ::rsdac::study::write_file [file join $folder $file.dat] \
            [join [lmap pair $counts {format "%.8g %d" {*}$pair}] \n]\n
    }

    # Write the worst sample's predicted and swept linearity
    set low [dict get $prediction low]
    set lines {}
    set code $low
    foreach inl [dict get $prediction inl] dnl [concat [dict get $prediction dnl] {{}}] {
        lappend lines [string trim [format "%d %.8g %s" $code $inl \
            [expr {$dnl eq "" ? "" : [format %.8g $dnl]}]]]
        incr code
    }
    ::rsdac::study::write_file [file join $folder predicted.dat] [join $lines \n]\n
    foreach name {dnl inl} {
        set lines [lmap {code value} [dict get $sweep $name] {format "%d %.8g" $code $value}]
        ::rsdac::study::write_file [file join $folder swept_$name.dat] [join $lines \n]\n
    }

    # Write the script
    set script [string map [list @DATA@ $folder @OUT@ $out @FOOTER@ $footer @WORST@ $worst \
        @SAMPLES@ [llength $rows] @WHERE@ "[dict get $run corner] and [dict get $run temp] C" \
        @DNL_WIDTH@ [dict get $widths dnl_cal] @H8_WIDTH@ [dict get $widths h8] \
        @FS_WIDTH@ [dict get $widths full_scale]] {# Written by rsdac mc-summary
set terminal pngcairo size 800,520 font ",10"
set grid
set key top right
set label 1 "@FOOTER@" at screen 0.01, 0.015 font ",8" noenhanced
set bmargin 5
set style fill solid 0.5 border -1
set ylabel "samples"
set yrange [0:*]

# Draw the histograms
set output "@OUT@/dnl_cal.png"
set title "calibrated |DNL| of @SAMPLES@ samples at @WHERE@" noenhanced
set xlabel "largest calibrated |DNL| (LSB)"
plot "@DATA@/dnl_cal.dat" using 1:2:(@DNL_WIDTH@) with boxes notitle

set output "@OUT@/h8.png"
set title "H8 of @SAMPLES@ samples at @WHERE@" noenhanced
set xlabel "H(8 bits, delta 0.95) (bits)"
plot "@DATA@/h8.dat" using 1:2:(@H8_WIDTH@) with boxes notitle

set output "@OUT@/full_scale.png"
set title "full scale of @SAMPLES@ samples at @WHERE@" noenhanced
set xlabel "full-scale current at 0.6 V (uA)"
plot "@DATA@/full_scale.dat" using 1:2:(@FS_WIDTH@) with boxes notitle

# Draw the worst sample's DNL and INL
set output "@OUT@/worst_linearity.png"
set terminal pngcairo size 800,720 font ",10"
set yrange [*:*]
set xrange [0:255]
unset label 1
set multiplot layout 2, 1 title "sample @WORST@, the largest calibrated |DNL| at @WHERE@\n@FOOTER@" noenhanced
set key below horizontal
set title "DNL"
set xlabel ""
set ylabel "DNL (LSB)"
plot "@DATA@/predicted.dat" using 1:3 with impulses linecolor 1 title "predicted from the components", \
     "@DATA@/swept_dnl.dat" using 1:2 with points pointtype 7 linecolor 7 title "swept pairs"
set title "INL"
set xlabel "code"
set ylabel "INL (LSB)"
plot "@DATA@/predicted.dat" using 1:2 with lines linecolor 1 title "predicted from the components", \
     "@DATA@/swept_inl.dat" using 1:2 with points pointtype 7 linecolor 7 title "swept codes"
unset multiplot
}]
    set path [file join $folder $script_file]
    ::rsdac::study::write_file $path $script
    return $path
}
