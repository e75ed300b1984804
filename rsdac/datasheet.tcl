# Block datasheet

package require json

namespace eval ::rsdac::datasheet {
    # List the rows of each table
    # Each is the row, its label and the conditions it holds under.
    variable electrical {
        fs_current     {full-scale current} {every SEL high, IOUT at 0.6 V}
        supply_current {supply current, out of VSS} {every SEL high, IOUT at 0.6 V; VDD, IREF and IOUT together}
        compliance     {full-scale change over IOUT} {every SEL high, IOUT from 0.3 V to 0.9 V, in percent of full scale at 0.6 V}
        unit_ratio     {unit current against IREF / 10} {one unit cell, IOUT at 0.3 V, 0.6 V and 0.9 V}
        unit_variation {unit current change over IOUT} {one unit cell, IOUT from 0.3 V to 0.9 V}
        startup_time   {start-up time} {10 us supply ramp, until the mean unit reaches 90 % of IREF / 10}
        startup_end    {settled unit current against IREF / 10} {last 10 us of the start-up run}
    }
    variable linearity {
        dnl_cal       {calibrated \|DNL\|, largest} {swept levels and superposition: the larger of the swept pairs' \|DNL\| and the \|DNL\| predicted over every central code}
        h8            {H(8 bits, delta 0.95), mean} {superposition}
        h10           {H(10 bits, delta 0.95), mean} {superposition}
        dnl_uncal     {uncalibrated \|DNL\|, largest} {superposition}
        superposition {swept level against its prediction} {swept levels against superposition}
    }
    variable expiry {
        table_expiry {largest \|DNL\| within 25 C of calibration} {superposition over the expiry sweep}
        table_hold   {change of temperature that every table holds} {superposition over the expiry sweep}
        table_far    {largest \|DNL\| from -40 C to 85 C or back} {superposition over the expiry sweep}
    }
    variable area {
        area {block area, guard ring included} {bounding box of the layout}
    }

    # Give each 200-sample figure its label and source
    variable mc200 {
        dnl_cal_lsb       {calibrated \|DNL\|} {swept levels and superposition}
        inl_cal_lsb       {calibrated \|INL\|} {superposition}
        h8_bits           {H(8 bits, delta 0.95)} {superposition}
        h10_bits          {H(10 bits, delta 0.95)} {superposition}
        superposition_lsb {swept level against its prediction} {swept levels against superposition}
        dnl_uncal_lsb     {uncalibrated \|DNL\|} {superposition}
        ifs_ua            {full-scale current} {dc operating point}
    }

    # Describe each pin
    variable functions {
        VDD  "supply of the VBC branch, the block's only load on VDD"
        VSS  "ground and substrate tie"
        IREF "reference input; IREF is sunk into the block"
        IOUT "current-sink output"
    }

    # Set the bench conditions that no run file records
    variable iref_ua 1
    variable iout_v {0.3 0.6 0.9}

    # Name the report's columns
    variable values_header row,where,value,unit,netlist
}

# Read a whole file
proc ::rsdac::datasheet::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        ::rsdac::refuse "$what $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Check a number that a file gives
proc ::rsdac::datasheet::number {value where} {
    if {![regexp $::rsdac::files::number $value] || abs(double($value)) > 1e300} {
        ::rsdac::refuse "$where: '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

# Read the sign-off report
# Gives a dict from each row of the spec check to its status, its headline
# figure and its limits. Binding rows are items of the check, stretch rows
# its notes. A missing section, a row without a headline figure or a
# garbled number or limit is refused.
proc ::rsdac::datasheet::read_report {path} {
    set text [slurp $path report]
    if {[catch {::json::json2dict $text} report]} {
        ::rsdac::refuse "report $path does not parse as JSON: $report"
    }
    foreach key {figures checks} {
        if {[catch {dict exists $report $key} found] || !$found} {
            ::rsdac::refuse "report $path has no $key section"
        }
    }
    set checks [dict get $report checks]
    if {[catch {dict exists $checks spec} found] || !$found} {
        ::rsdac::refuse "report $path has no spec check"
    }
    set spec [dict get $checks spec]
    foreach key {status items notes} {
        if {[catch {dict exists $spec $key} found] || !$found} {
            ::rsdac::refuse "report $path: the spec check has no $key"
        }
    }
    set figures [dict get $report figures]

    # Read the binding rows and the stretch rows
    set rows {}
    foreach item [dict get $spec items] {
        foreach key {name status text} {
            if {[catch {dict exists $item $key} found] || !$found} {
                ::rsdac::refuse "report $path: a spec item has no $key"
            }
        }
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        set state [dict get $item status]
        if {$state ni {pass fail}} {
            ::rsdac::refuse "report $path: row $name has the status '$state'"
        }
        dict set rows $name [row_entry $path $name [expr {$state eq "pass" ? "met" : "failed"}] 0 \
            [dict get $item text] $figures]
    }
    foreach note [dict get $spec notes] {
        if {![regexp {^stretch row (\w+), (\w+): (.*)$} $note -> name state text]} {
            continue
        }
        set known {met met missed failed measured printed}
        if {![dict exists $known $state]} {
            ::rsdac::refuse "report $path: stretch row $name has the state '$state'"
        }
        dict set rows $name [row_entry $path $name [dict get $known $state] 1 $text $figures]
    }
    return $rows
}

# Read one row's headline and limits
# The text gives the limits in brackets after the headline.
proc ::rsdac::datasheet::row_entry {path name state stretch text figures} {
    set where "report $path, row $name"
    if {![dict exists $figures spec.$name]} {
        ::rsdac::refuse "$where has no figure spec.$name"
    }
    set headline [number [dict get $figures spec.$name] "$where, figure"]
    if {![regexp {\(([^()]*)\)} $text -> bounds]} {
        ::rsdac::refuse "$where: '$text' gives no limit"
    }
    set min {}
    set max {}
    if {$bounds ne "no limit"} {
        foreach part [split $bounds ,] {
            set part [string trim $part]
            if {[regexp {^at least (\S+)$} $part -> value]} {
                set min [number $value "$where, limit"]
            } elseif {[regexp {^at most (\S+)$} $part -> value]} {
                set max [number $value "$where, limit"]
            } else {
                ::rsdac::refuse "$where: '$bounds' is no limit"
            }
        }
    }
    if {$state ne "printed" && $min eq "" && $max eq ""} {
        ::rsdac::refuse "$where is $state without a limit"
    }
    return [dict create state $state stretch $stretch headline $headline min $min max $max]
}

# Split one line of a CSV file
# A field is plain or in double quotes, with a doubled quote inside.
proc ::rsdac::datasheet::csv_fields {line where} {
    if {[string first \" $line] < 0} {
        return [split $line ,]
    }
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)} $rest whole field separator]} {
                ::rsdac::refuse "$where: '$line' is no line of CSV"
            }
            lappend fields [string map {{""} {"}} $field]
        } elseif {![regexp {^([^",]*)(,|$)} $rest whole field separator]} {
            ::rsdac::refuse "$where: '$line' is no line of CSV"
        } else {
            lappend fields $field
        }
        set rest [string range $rest [string length $whole] end]
        if {$separator eq ""} {
            if {$rest ne ""} {
                ::rsdac::refuse "$where: '$line' is no line of CSV"
            }
            break
        }
    }
    return $fields
}

# Read the values of every run
# Gives a dict from each row to its list of where and value pairs, and a
# dict from each row to its unit.
proc ::rsdac::datasheet::read_values {path} {
    variable values_header
    set lines [split [string trimright [slurp $path values] \n] \n]
    if {[string trim [lindex $lines 0]] ne $values_header} {
        ::rsdac::refuse "values $path begins '[lindex $lines 0]', not '$values_header'"
    }
    set values {}
    set units {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "values $path line $number"
        set fields [csv_fields [string trimright $line \r] $where]
        if {[llength $fields] != 5} {
            ::rsdac::refuse "$where: expected 5 fields, found '$line'"
        }
        lassign $fields row place value unit
        if {![regexp {^\w+$} $row]} {
            ::rsdac::refuse "$where: '$row' is no row name"
        }
        dict lappend values $row [list $place [number $value $where]]
        if {[dict exists $units $row] && [dict get $units $row] ne $unit} {
            ::rsdac::refuse "$where: row $row in $unit, where its earlier values are in\
                [dict get $units $row]"
        }
        dict set units $row $unit
    }
    return [list $values $units]
}

# Describe where a row's values come from
# signoff writes CORNER temp=T sample N, or CORNER sample N, or CORNER
# temp=T, mean of N samples; anything else is a figure of the layout.
proc ::rsdac::datasheet::coverage {pairs} {
    set corners {}
    set temps {}
    set samples 0
    set layout 0
    foreach pair $pairs {
        set place [lindex $pair 0]
        if {![regexp {^(\w+)(?: temp=([-0-9.]+))?(?:, mean of (\d+) samples| sample (\d+))?$} \
                $place -> corner temp mean sample]} {
            set layout 1
            continue
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$temp ne "" && [format %g $temp] ni $temps} {
            lappend temps [format %g $temp]
        }
        foreach count [list $mean $sample] {
            if {$count ne ""} {
                set samples [expr {max($samples, $count)}]
            }
        }
    }
    if {$layout && ![llength $corners]} {
        return "layout"
    }
    set text [join $corners ", "]
    if {[llength $temps]} {
        append text " at [join [lmap temp $temps {format "%s C" $temp}] { and }]"
    }
    if {$samples} {
        append text ", $samples samples"
    } else {
        append text ", no mismatch"
    }
    return $text
}

# Give the figures of one row
# The typical value is the mean over the tt runs, or over every run where
# there is no tt run. A row with a limit must have a headline at one end of
# its values, and a status that its values bear out.
proc ::rsdac::datasheet::row_figures {name entry pairs} {
    set values [lmap pair $pairs {lindex $pair 1}]
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set typical_values [lmap pair $pairs {
        expr {[string match "tt *" [lindex $pair 0]] ? [lindex $pair 1] : [continue]}
    }]
    if {![llength $typical_values]} {
        set typical_values $values
    }
    set typical [expr {[tcl::mathop::+ {*}$typical_values] / [llength $typical_values]}]
    set min [dict get $entry min]
    set max [dict get $entry max]
    set headline [dict get $entry headline]
    set state [dict get $entry state]

    # Find the worst value and hold the report to it
    # A printed row's headline is its first run, so its worst is its
    # greatest value.
    set at {}
    foreach pair $pairs {
        if {[lindex $pair 1] == $greatest && $at eq ""} {
            set at [lindex $pair 0]
        }
    }
    set margin {}
    if {$state eq "printed"} {
        if {[lsearch -exact -real $values $headline] < 0} {
            ::rsdac::refuse "row $name: the report's figure $headline is none of its values"
        }
        return [dict create least $least typical $typical greatest $greatest worst $greatest \
            worst_at $at margin {} inside 1]
    }
    if {!([same $headline $least] || [same $headline $greatest])} {
        ::rsdac::refuse "row $name: the report's figure $headline is neither end of its values,\
            [format %.6g $least] to [format %.6g $greatest]"
    }
    set margins {}
    if {$max ne ""} {
        lappend margins [expr {$max - $greatest}]
    }
    if {$min ne ""} {
        lappend margins [expr {$least - $min}]
    }
    set margin [tcl::mathfunc::min {*}$margins]
    set inside [expr {$margin >= 0}]
    if {$inside != ($state eq "met")} {
        ::rsdac::refuse "row $name: the report calls it $state, but its values run from\
            [format %.6g $least] to [format %.6g $greatest] against its limit"
    }
    return [dict create least $least typical $typical greatest $greatest worst $headline \
        margin $margin inside $inside]
}

# Compare two figures to the digits that files give
proc ::rsdac::datasheet::same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}
}

# Format a figure
proc ::rsdac::datasheet::figure {value} {
    if {$value eq ""} {
        return ""
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.5g $value]
}

# Give a row's limit in words
proc ::rsdac::datasheet::limit_text {entry} {
    set min [dict get $entry min]
    set max [dict get $entry max]
    if {$min ne "" && $max ne ""} {
        return "[figure $min] to [figure $max]"
    }
    if {$min ne ""} {
        return "at least [figure $min]"
    }
    if {$max ne ""} {
        return "at most [figure $max]"
    }
    return "none, printed"
}

# Give a row's result in words
# A failed row is printed as failed, stretch or not.
proc ::rsdac::datasheet::result_text {entry} {
    set state [dict get $entry state]
    set word [dict get {met met failed failed printed printed} $state]
    if {[dict get $entry stretch] && $state ne "printed"} {
        append word " (stretch)"
    }
    return $word
}

# Gather the figures of a table's rows
# Every row must be in the report and in the values.
proc ::rsdac::datasheet::table_rows {report values units rows} {
    set result {}
    foreach {name label source} $rows {
        if {![dict exists $report $name]} {
            ::rsdac::refuse "the report has no row $name"
        }
        if {![dict exists $values $name]} {
            ::rsdac::refuse "the values hold no row $name"
        }
        set entry [dict get $report $name]
        set pairs [dict get $values $name]
        set figures [row_figures $name $entry $pairs]
        lappend result [dict merge $entry $figures [dict create name $name label $label \
            source $source unit [dict get $units $name] over [coverage $pairs]]]
    }
    return $result
}

# Give the lines of a table of rows
proc ::rsdac::datasheet::row_table {rows last} {
    set lines [list "| parameter | row | minimum | typical | maximum | unit | limit | margin | result\
        | $last | over |" "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" \
            [dict get $row label] [dict get $row name] [figure [dict get $row least]] \
            [figure [dict get $row typical]] [figure [dict get $row greatest]] \
            [dict get $row unit] [limit_text $row] [figure [dict get $row margin]] \
            [result_text $row] [dict get $row source] [dict get $row over]]
    }
    return $lines
}

# Read the pins of a LEF abstract
# Gives the block's width and height and, for each port shape, the pin,
# its direction and use, its layer, the edge it touches, its width along
# that edge and its span. A pin that touches no edge is refused.
proc ::rsdac::datasheet::read_lef {path} {
    set text [slurp $path LEF]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        ::rsdac::refuse "LEF $path gives no SIZE"
    }
    set width [number $width "LEF $path, SIZE"]
    set height [number $height "LEF $path, SIZE"]

    # Walk the pins line by line
    set shapes {}
    set pin {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words key value
        if {$pin eq ""} {
            if {$key eq "PIN"} {
                set pin [dict create name $value direction {} use {} layer {} found 0]
            }
            continue
        }
        set name [dict get $pin name]
        switch -- $key {
            DIRECTION - USE {
                dict set pin [string tolower $key] $value
            }
            LAYER {
                dict set pin layer $value
            }
            RECT {
                if {[llength $words] != 6 || [dict get $pin layer] eq ""
                        || [dict get $pin direction] eq "" || [dict get $pin use] eq ""} {
                    ::rsdac::refuse "LEF $path: pin $name has a shape '[string trim $line]'\
                        without its direction, use or layer"
                }
                lassign [lmap word [lrange $words 1 4] {number $word "LEF $path, pin $name"}] \
                    x1 y1 x2 y2
                lappend shapes [edge_shape $path $name [dict get $pin direction] \
                    [dict get $pin use] [dict get $pin layer] $x1 $y1 $x2 $y2 $width $height]
                dict set pin found 1
            }
            END {
                if {$value eq $name} {
                    if {![dict get $pin found]} {
                        ::rsdac::refuse "LEF $path: pin $name has no shape"
                    }
                    set pin {}
                }
            }
        }
    }
    if {$pin ne ""} {
        ::rsdac::refuse "LEF $path: pin [dict get $pin name] has no end"
    }
    if {![llength $shapes]} {
        ::rsdac::refuse "LEF $path holds no pin"
    }
    return [list $width $height $shapes]
}

# Place one pin shape on the block's edge
proc ::rsdac::datasheet::edge_shape {path name direction use layer x1 y1 x2 y2 width height} {
    set shape [dict create pin $name direction [string tolower $direction] \
        use [string tolower $use] layer $layer]
    if {$y1 == 0} {
        return [dict merge $shape [dict create edge bottom extent [expr {$x2 - $x1}] \
            span [format "x %.3f to %.3f" $x1 $x2]]]
    }
    if {$y2 == $height} {
        return [dict merge $shape [dict create edge top extent [expr {$x2 - $x1}] \
            span [format "x %.3f to %.3f" $x1 $x2]]]
    }
    if {$x1 == 0} {
        return [dict merge $shape [dict create edge left extent [expr {$y2 - $y1}] \
            span [format "y %.3f to %.3f" $y1 $y2]]]
    }
    if {$x2 == $width} {
        return [dict merge $shape [dict create edge right extent [expr {$y2 - $y1}] \
            span [format "y %.3f to %.3f" $y1 $y2]]]
    }
    ::rsdac::refuse "LEF $path: pin $name on $layer touches no edge of the block"
}

# Give a pin's function
# SEL[k] enables component k, whose weight the UN set gives.
proc ::rsdac::datasheet::function {name} {
    variable functions
    if {[dict exists $functions $name]} {
        return [dict get $functions $name]
    }
    set weights [::rsdac::weights::nominal un 8]
    if {[regexp {^SEL\[(\d+)\]$} $name -> bit] && $bit < [llength $weights]} {
        set units [lindex $weights $bit]
        return "enable of component $bit, $units unit[expr {$units == 1 ? "" : "s"}]; high at VDD"
    }
    ::rsdac::refuse "pin $name has no known function"
}

# Read the corners of the specification
# Each [[corner]] block gives a name, a process, a supply and a temperature.
proc ::rsdac::datasheet::read_corners {path} {
    set text [slurp $path limits]
    set corners {}
    foreach block [lrange [split [string map {[[corner]] \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {[[ \x01} $block] \x01] 0]
        set corner {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key = \"?(\[^\"\\s\]+)\"?\\s*\$" $block -> value]} {
                ::rsdac::refuse "limits $path: a corner has no $key"
            }
            dict set corner $key $value
        }
        foreach key {vdd temp} {
            number [dict get $corner $key] "limits $path, corner [dict get $corner name]"
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![llength $corners]} {
        ::rsdac::refuse "limits $path gives no corner"
    }
    return $corners
}

# Check whether a row is on the pending list
proc ::rsdac::datasheet::pending {path item} {
    foreach line [split [slurp $path "pending list"] \n] {
        if {[lindex [split [string trim $line]] 0] eq $item} {
            return 1
        }
    }
    return 0
}

# Give a path from one folder to a file
proc ::rsdac::datasheet::relative {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

# Find the recalibration interval
# It is the largest change below the first that any sample breaks.
proc ::rsdac::datasheet::interval {rows} {
    set hold 0.0
    foreach row $rows {
        if {[dict get $row failing] > 0} {
            break
        }
        set hold [dict get $row change]
    }
    return $hold
}

# Write the datasheet
# sources holds the sign-off run's folder, commit and command, the
# samples file of make mc200, the LEF, the limits, the pending list, the
# command that writes the datasheet and the datasheet's path. Everything is
# read and checked before a line is written.
proc ::rsdac::datasheet::text {sources} {
    variable electrical
    variable linearity
    variable expiry
    variable area
    variable mc200
    variable iref_ua
    variable iout_v
    set folder [dict get $sources run]
    set out_folder [file dirname [dict get $sources out]]

    # Read the sign-off run
    set report [read_report [file join $folder report.json]]
    lassign [read_values [file join $folder spec values.csv]] values units
    set run_line "Run: `[dict get $sources command]` at commit [dict get $sources commit],\
        from its report.json and spec/values.csv; the column over gives each row's corners,\
        temperatures and samples."
    set electrical_rows [table_rows $report $values $units $electrical]
    set linearity_rows [table_rows $report $values $units $linearity]
    set expiry_rows [table_rows $report $values $units $expiry]
    set area_rows [table_rows $report $values $units $area]
    set settle {}
    foreach name [lsort -dictionary [dict keys $report]] {
        if {[string match settle_* $name]} {
            lappend settle $name [settle_label $name] "transient of a code step"
        }
    }
    set settle_rows [table_rows $report $values $units $settle]

    # Read the expiry matrices of the same run
    lassign [::rsdac::expiry::table [file join $folder spec expiry]] expiry_runs changes
    set expiry_count [llength [dict get $values table_expiry]]
    if {$expiry_runs != $expiry_count} {
        ::rsdac::refuse "the run holds $expiry_runs expiry matrices, but its table_expiry row\
            has $expiry_count values"
    }
    set hold [interval $changes]

    # Read the 200-sample run
    set samples_path [dict get $sources mc200]
    lassign [::rsdac::mc200::read_samples $samples_path] mc_run mc_rows
    set mc_summary [::rsdac::mc200::summarise $mc_rows]
    set mc_line "Run: `make mc200` at commit [dict get $mc_run commit],\
        `[dict get $mc_run command]`, [dict get $mc_run samples] samples at\
        [dict get $mc_run corner] and [dict get $mc_run temp] C, from\
        [relative $::rsdac::root $samples_path]."
    set images [relative $out_folder [file dirname $samples_path]]

    # Read the pins and the conditions
    lassign [read_lef [dict get $sources lef]] width height shapes
    set corners [read_corners [dict get $sources limits]]

    # Head the datasheet
    set lines [list "# rs_idac8 datasheet" "" \
        "This datasheet is generated by `[dict get $sources command_line]`; do not edit it.\
        Its figures come from the sign-off run and the 200-sample run named under each table,\
        on the extracted block." "" \
        "rs_idac8 is an 8-bit current-sink DAC of 255 units of 100 nA, grouped by the UN method\
        of redundant sensing into 15 components, each switched by its own SEL line. A foreground\
        calibration measures the 15 component currents and writes a code table that gives\
        every code, of the four assemblies of components nearest its ideal level, the one that\
        leaves the least DNL. The table, not the block, turns an 8-bit code into SEL lines."\
        ""]

    # List the pins
    lappend lines "## Pins" "" \
        "Every pin touches the block's edge. The width is the pin's extent along that edge." "" \
        "| pin | direction | use | layer | width (um) | edge | place (um) | function |" \
        "|---|---|---|---|---|---|---|---|"
    foreach shape $shapes {
        lappend lines [format "| %s | %s | %s | %s | %.3f | %s | %s | %s |" [dict get $shape pin] \
            [dict get $shape direction] [dict get $shape use] [dict get $shape layer] \
            [dict get $shape extent] [dict get $shape edge] [dict get $shape span] \
            [function [dict get $shape pin]]]
    }
    lappend lines "" "From [relative $::rsdac::root [dict get $sources lef]], the block's LEF\
        abstract, which `make lef` writes from the layout's Magic session." ""

    # List the operating conditions
    set temps {}
    foreach pair [concat {*}[dict values $values]] {
        if {[regexp { temp=([-0-9.]+)} [lindex $pair 0] -> temp] && [format %g $temp] ni $temps} {
            lappend temps [format %g $temp]
        }
    }
    set temps [lsort -real $temps]
    set by_vdd [lsort -real -index 1 [lmap {name corner} $corners {
        list $name [dict get $corner vdd] [dict get $corner temp]
    }]]
    lassign [lindex $by_vdd 0] low_corner low_vdd
    lassign [lindex $by_vdd end] high_corner high_vdd
    set typical_vdd [dict get $corners tt vdd]
    set typical_temp [dict get $corners tt temp]
    lappend lines "## Operating conditions" "" \
        "The block is specified over the conditions below, which the benches cover. No bench\
        runs it outside them." "" \
        "| condition | least | typical | greatest | benches |" "|---|---|---|---|---|" \
        "| supply VDD | $low_vdd V ($low_corner) | $typical_vdd V (tt) | $high_vdd V ($high_corner)\
        | every bench, each process corner at its own supply |" \
        "| process corner | $low_corner | tt | $high_corner | every bench |" \
        "| temperature | [lindex $temps 0] C | $typical_temp C | [lindex $temps end] C | the rows\
        at [join [lmap temp $temps {format "%s C" $temp}] { and }], the expiry sweep from\
        [format %g $::rsdac::expiry::coldest] C to [format %g $::rsdac::expiry::hottest] C, the\
        200-sample run at [dict get $mc_run temp] C |" \
        "| IREF, sunk into the block | | $iref_ua uA | | every bench |" \
        "| IOUT voltage | [lindex $iout_v 0] V | [lindex $iout_v 1] V | [lindex $iout_v 2] V | the dc\
        and cell benches sweep it, the others hold it at [lindex $iout_v 1] V |" \
        "| SEL high level | | VDD | | every bench |" "" \
        "From [relative $::rsdac::root [dict get $sources limits]], the specification's corners,\
        and the benches' own sources." ""

    # List the electrical rows
    lappend lines "## Electrical characteristics" "" \
        "Minimum and maximum are over every corner, temperature and sample that a row runs,\
        and typical is the mean over its tt runs. The margin is the distance of the worst\
        value from the limit, negative where the limit is missed." "" \
        {*}[row_table $electrical_rows conditions] "" $run_line ""

    # List the linearity rows
    lappend lines "## Linearity" "" \
        "The lin bench measures the 15 component currents with the block at IOUT = 0.6 V,\
        calibrates, loads the table and sweeps the codes with the largest predicted \\|DNL\\|\
        and the two end codes of the central 95 %. DNL and INL are taken over the central 95 %\
        of codes, with the LSB as the end-point slope. The source column says which figures\
        come from swept levels and which from superposition, the sum of the measured component\
        currents of a code's assembly." "" \
        {*}[row_table $linearity_rows source] "" $run_line ""
    foreach row $linearity_rows {
        if {[dict get $row state] eq "printed"} {
            lappend lines "[dict get $row name] has no limit, and the report names its first\
                run, so its maximum is the greatest of its values, [figure [dict get $row worst]]\
                [dict get $row unit] at [dict get $row worst_at]." ""
        }
    }
    lappend lines "The sign-off run prints no INL. The 200-sample run below predicts it from each\
        sample's components and table." ""

    # List the 200-sample figures
    lappend lines "## 200-sample run" "" \
        "| figure | mean | least (sample) | greatest (sample) | unit | source |" \
        "|---|---|---|---|---|---|"
    foreach {name label source} $mc200 {
        set entry [dict get $mc_summary $name]
        lappend lines [format "| %s | %s | %s (%d) | %s (%d) | %s | %s |" $label \
            [figure [dict get $entry mean]] [figure [dict get $entry least]] \
            [dict get $entry least_sample] [figure [dict get $entry greatest]] \
            [dict get $entry greatest_sample] [::rsdac::mc200::unit $name] $source]
    }
    set worst [dict get $mc_summary dnl_cal_lsb greatest_sample]
    lappend lines "" $mc_line "" \
        "!\[calibrated DNL over the samples\]($images/dnl_cal.png)" "" \
        "!\[H8 over the samples\]($images/h8.png)" "" \
        "!\[full scale over the samples\]($images/full_scale.png)" "" \
        "Sample $worst has the largest calibrated \\|DNL\\|. Its DNL and INL are predicted from its\
        measured components and table, and the points mark the codes that its run swept." "" \
        "!\[DNL and INL of sample $worst\]($images/worst_linearity.png)" "" $mc_line ""

    # Report the settling rows, or that there are none
    lappend lines "## Settling" ""
    if {[llength $settle_rows]} {
        lappend lines "The settle bench steps the table between codes through the code table and\
            times IOUT from the clock edge until it stays within a band of its final level." "" \
            {*}[row_table $settle_rows source] "" $run_line ""
    } else {
        lappend lines "The sign-off run named here has no settling rows, so this datasheet gives no settling time.\
            The lin bench holds each code for [format %g [expr {$::rsdac::lin::hold * 1e6}]] us\
            before it samples it." ""
    }

    # State the recalibration rule
    lappend lines "## Recalibration" ""
    lappend lines [recalibration_text $hold $changes $expiry_runs]
    set expiry_entry [dict get $report table_expiry]
    if {[dict get $expiry_entry state] eq "failed"} {
        set listed [pending [dict get $sources pending] rs_idac8:spec:table_expiry]
        lappend lines "" "The table_expiry row, at most 0.5 LSB within 25 C, failed in this run\
            and is [expr {$listed ? "listed as unmet" : "not listed"}] in the pending list."
    }
    lappend lines "" "| change of temperature | largest \\|DNL\\| | where, made and used | samples\
        past 0.5 LSB |" "|---|---|---|---|"
    foreach row $changes {
        lappend lines [format "| %s C | %.4f LSB | %s, %s C to %s C | %d of %d |" \
            [dict get $row change] [dict get $row dnl] [string map {_ " "} [dict get $row run]] \
            [dict get $row made] [dict get $row used] [dict get $row failing] $expiry_runs]
    }
    lappend lines "" "Run: the expiry matrices of the sign-off run, `[dict get $sources command]`\
        at commit [dict get $sources commit], $expiry_runs samples at\
        [join [lsort -unique [lmap row $changes {lindex [split [dict get $row run] _] 0}]] {, }]\
        with the expiry sweep." "" \
        {*}[row_table $expiry_rows source] "" $run_line ""

    # State the area
    lappend lines "## Area" "" {*}[row_table $area_rows source] "" $run_line "" \
        [format "The LEF gives the block as %.3f um by %.3f um." $width $height]
    return [join $lines \n]\n
}

# Label a settling row from its name
# settle_A_B_half is the step from code A to code B within 0.5 LSB, and
# tenth within 0.1 LSB.
proc ::rsdac::datasheet::settle_label {name} {
    if {[regexp {^settle_(\d+)_(\d+)_(half|tenth)$} $name -> from to band]} {
        return "code $from to $to, within [dict get {half 0.5 tenth 0.1} $band] LSB"
    }
    return $name
}

# Word the recalibration rule
proc ::rsdac::datasheet::recalibration_text {hold changes runs} {
    set step $::rsdac::expiry::step
    set within {}
    set beyond {}
    foreach row $changes {
        if {abs([dict get $row change] - $hold) < 1e-6} {
            set within $row
        }
        if {abs([dict get $row change] - $hold - $step) < 1e-6} {
            set beyond $row
        }
    }
    if {$hold <= 0 || $within eq ""} {
        return "Recalibrate the block after any change of temperature: some of the $runs samples\
            pass 0.5 LSB at the smallest change of the expiry sweep."
    }
    set text [format "Recalibrate the block whenever its temperature has moved by more than %g C\
        since its table was made. Within %g C every table of the %d samples kept its largest\
        \\|DNL\\| at %.4f LSB or less." $hold $hold $runs [dict get $within dnl]]
    if {$beyond ne ""} {
        append text [format " Within %g C, %d of %d samples reach up to %.4f LSB, past\
            0.5 LSB." [dict get $beyond change] [dict get $beyond failing] $runs \
            [dict get $beyond dnl]]
    }
    return $text
}
