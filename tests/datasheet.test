# Datasheet tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixture [file join $root tests fixtures signoff_405f9d7]
set samples [file join $cases mc200 samples.txt]

# Copy the fixture's run and change it by a script on the copy's folder
proc run_copy {name {change {}}} {
    set folder [fresh $name]
    file mkdir [file join $folder spec]
    file copy [file join $::fixture report.json] $folder
    file copy [file join $::fixture spec values.csv] [file join $::fixture spec expiry] \
        [file join $folder spec]
    apply [list {folder} $change] $folder
    return $folder
}

# Change a file of a copy by a string map
proc edit {path map} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the map changes nothing in $path"
    }
    set fh [open $path w]
    puts -nonewline $fh $changed
    close $fh
}

# Write the datasheet of a run, giving the exit code, the output and the text
proc datasheet {folder args} {
    set out [file join $folder datasheet.md]
    lassign [run datasheet -run $folder -commit 405f9d7 -command ".ci/run" -mc200 $::samples \
        -out $out {*}$args] code output
    set text ""
    if {[file exists $out]} {
        set fh [open $out r]
        set text [read $fh]
        close $fh
    }
    list $code $output $text
}

# Read each row of the datasheet's tables by its row name
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string map [list "\\|" \x01] $line]
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[string index $line 0] eq "|" && [llength $cells] == 11
                && [regexp {^\w+$} [lindex $cells 1]] && [lindex $cells 1] ne "row"} {
            lassign $cells label name least typical greatest unit limit margin result
            dict set rows $name [dict create least $least typical $typical greatest $greatest \
                unit $unit limit $limit margin $margin result $result]
        }
    }
    return $rows
}

# Read the fixture's values as the test's own count
# Gives each row's least, greatest and mean over its tt runs.
proc fixture_values {} {
    set fh [open [file join $::fixture spec values.csv] r]
    set lines [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    set values {}
    foreach line $lines {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),} $line -> row where value]} {
            error "unread line $line"
        }
        dict lappend values $row [list [string trim $where \"] $value]
    }
    set result {}
    dict for {row pairs} $values {
        set numbers [lmap pair $pairs {lindex $pair 1}]
        set tt [lmap pair $pairs {expr {[string match "tt *" [lindex $pair 0]] ? [lindex $pair 1] : [continue]}}]
        if {![llength $tt]} {
            set tt $numbers
        }
        dict set result $row [list [tcl::mathfunc::min {*}$numbers] [tcl::mathfunc::max {*}$numbers] \
            [expr {[tcl::mathop::+ {*}$tt] / double([llength $tt])}]]
    }
    return $result
}

set rows_shown {fs_current supply_current compliance unit_ratio unit_variation startup_time
    startup_end dnl_cal h8 h10 dnl_uncal superposition table_expiry table_hold table_far area}

test datasheet-1 {the fixture's datasheet gives the fixture's figures} -body {
    lassign [datasheet [run_copy whole]] code output text
    set shown [table_rows $text]
    set values [fixture_values]
    set wrong {}
    foreach row $::rows_shown {
        lassign [dict get $values $row] least greatest typical
        foreach {name value} [list least $least greatest $greatest typical $typical] {
            set expected [format [expr {abs($value) >= 1000 ? "%.0f" : "%.5g"}] $value]
            if {[dict get $shown $row $name] ne $expected} {
                lappend wrong "$row $name [dict get $shown $row $name] against $expected"
            }
        }
    }
    list $code $wrong [llength [dict keys $shown]]
} -result {0 {} 16}

test datasheet-2 {the limits, margins and results follow the report} -body {
    lassign [datasheet [run_copy results]] code output text
    set shown [table_rows $text]
    lmap row {fs_current dnl_cal h8 dnl_uncal table_expiry table_hold table_far area} {
        dict with shown $row {list $row $limit $margin $result}
    }
} -result [list {fs_current {22.95 to 28.05} 0.39 met} {dnl_cal {at most 0.5} 0.29911 met} \
    {h8 {at least 7.7} 0.2225 met} {dnl_uncal {none, printed} {} printed} \
    {table_expiry {at most 0.5} -0.013364 failed} {table_hold {at least 25} -12.5 {failed (stretch)}} \
    {table_far {at most 2} 0.11056 {met (stretch)}} {area {at most 30000} 7310 met}]

test datasheet-3 {the printed row without a bound takes its worst from the values} -body {
    lassign [datasheet [run_copy unbound]] code output text
    list [dict get [table_rows $text] dnl_uncal greatest] \
        [string match "*dnl_uncal has no limit, and the report names its first run, so its maximum\
            is the greatest of its values, 7.7695 LSB at *" $text]
} -result {7.7695 1}

test datasheet-4 {the recalibration rule and the expiry table come from the run's matrices} -body {
    lassign [datasheet [run_copy expiry]] code output text
    list [string match "*moved by more than 12.5 C since its table was made. Within 12.5 C\
            every table of the 120 samples kept its largest \\\\|DNL\\\\| at 0.2802 LSB or less.\
            Within 25 C, 3 of 120 samples reach up to 0.5134 LSB*" $text] \
        [string match "*failed in this run and is listed as unmet in the pending list*" $text] \
        [string match "*| 25.0 C | 0.5134 LSB | tt sample 17, -15.0 C to -40.0 C | 3 of 120 |*" $text]
} -result {1 1 1}

test datasheet-5 {the datasheet names its generator, and a line under each table its run} -body {
    lassign [datasheet [run_copy names]] code output text
    set lines [lsearch -all -inline -not -exact [split $text \n] ""]
    set tables 0
    set named 0
    set previous ""
    foreach line $lines {
        if {[string index $previous 0] eq "|" && [string index $line 0] ne "|"} {
            incr tables
            if {[regexp {^(Run: .*(commit|make lef)|From )} $line]} {
                incr named
            }
        }
        set previous $line
    }
    list [string match "This datasheet is generated by `tclsh bin/rsdac datasheet -run *`;\
            do not edit it.*" [lindex $lines 1]] $tables $named \
        [string match "*The sign-off run named here has no settling rows*" $text]
} -result {1 8 8 1}

test datasheet-6 {the pins follow the LEF} -body {
    lassign [datasheet [run_copy pins]] code output text
    list [string match "*| IOUT | output | signal | met4 | 1.600 | top | x 74.915 to 76.515 |*" $text] \
        [string match "*| SEL\\\[7\\\] | input | signal | met3 | 0.400 | bottom | x 149.600 to 150.000 | enable of component 7, 117 units; high at VDD |*" $text] \
        [regexp -all {\n\| SEL\[} $text]
} -result {1 1 15}

test datasheet-7 {an absolute run folder is named from its build tree} -body {
    set folder [file normalize [run_copy absolute/build/signoff/rs_idac8]]
    lassign [datasheet $folder] code output text
    set first [lindex [split $text \n] 2]
    list $code [string match "*-run build/signoff/rs_idac8 -commit*" $first] \
        [string match "*absolute/build*" $first]
} -result {0 1 0}

# Move the worst dnl_cal value and the report's headline and status
proc moved_dnl_cal {name value state} {
    run_copy $name [string map [list @VALUE@ $value @STATE@ $state] {
        edit [file join $folder report.json] [list {"spec.dnl_cal": 0.200892} \
            {"spec.dnl_cal": @VALUE@} "\"name\": \"dnl_cal\",\n     \"status\": \"pass\"" \
            "\"name\": \"dnl_cal\",\n     \"status\": \"@STATE@\""]
        edit [file join $folder spec values.csv] [list {dnl_cal,ss temp=-40 sample 38,0.200892,} \
            {dnl_cal,ss temp=-40 sample 38,@VALUE@,}]
    }]
}

foreach {name value state result margin} {
    at 0.5 pass met 0
    past 0.5001 fail failed -0.0001
} {
    test datasheet-limit-$name "a row $name its limit is printed as $result" -body {
        lassign [datasheet [moved_dnl_cal limit_$name $value $state]] code output text
        set row [dict get [table_rows $text] dnl_cal]
        list $code [dict get $row result] [dict get $row greatest] [dict get $row margin]
    } -result [list 0 $result $value $margin]
}

test datasheet-refuse-1 {a report that calls a row met past its limit is refused} -body {
    set folder [moved_dnl_cal false_met 0.5001 pass]
    lassign [datasheet $folder] code output text
    list $code [string match "*row dnl_cal: the report calls it met, but its values run from\
        0.0077292 to 0.5001 against its limit*" $output] [file exists [file join $folder datasheet.md]]
} -result {1 1 0}

test datasheet-refuse-1b {a report that calls a row failed inside its limit is refused} -body {
    lassign [datasheet [moved_dnl_cal false_failed 0.5 fail]] code output text
    list $code [string match "*row dnl_cal: the report calls it failed, but its values run from\
        0.0077292 to 0.5 against its limit*" $output]
} -result {1 1}

test datasheet-refuse-2 {a report with a row missing is refused} -body {
    set folder [run_copy no_row {
        set path [file join $folder report.json]
        set fh [open $path r]; set text [read $fh]; close $fh
        if {![regsub {\{\s*"name": "h8",[^\}]*\},} $text "" text]} {
            error "no h8 item"
        }
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*the report has no row h8*" $output]
} -result {1 1}

test datasheet-refuse-3 {values with a row missing are refused} -body {
    set folder [run_copy no_values {
        set path [file join $folder spec values.csv]
        set fh [open $path r]; set lines [split [read $fh] \n]; close $fh
        set fh [open $path w]
        puts -nonewline $fh [join [lsearch -all -inline -not -glob $lines compliance,*] \n]
        close $fh
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*the values hold no row compliance*" $output]
} -result {1 1}

test datasheet-refuse-4 {a report without its spec check is refused} -body {
    set folder [run_copy no_spec {edit [file join $folder report.json] {{"spec":} {"spek":}}}]
    lassign [datasheet $folder] code output text
    list $code [string match "*has no spec check*" $output]
} -result {1 1}

test datasheet-refuse-5 {a report without its figures is refused} -body {
    set folder [run_copy no_figures {
        set path [file join $folder report.json]
        set fh [open $path r]; set text [read $fh]; close $fh
        if {![regsub {"figures": (\{\s*"rs_unit_dummy)} $text {"numbers": \1} text]} {
            error "no figures section"
        }
        set fh [open $path w]; puts -nonewline $fh $text; close $fh
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*has no figures section*" $output]
} -result {1 1}

test datasheet-refuse-6 {a garbled figure in the report is refused} -body {
    set folder [run_copy garbled_figure {
        edit [file join $folder report.json] {{"spec.h8": 7.9225025} {"spec.h8": "7.92x5025"}}
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*row h8, figure: '7.92x5025' is not a finite number*" $output]
} -result {1 1}

test datasheet-refuse-7 {a garbled limit in the report is refused} -body {
    set folder [run_copy garbled_limit {
        edit [file join $folder report.json] {{LSB (at most 0.05)} {LSB (at most 0.O5)}}
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*row superposition, limit: '0.O5' is not a finite number*" $output]
} -result {1 1}

test datasheet-refuse-8 {a garbled value is refused} -body {
    set folder [run_copy garbled_value {
        edit [file join $folder spec values.csv] {
            {fs_current,tt temp=-40 sample 2,25.383846181,} {fs_current,tt temp=-40 sample 2,25.38a846181,}
        }
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*values.csv line 3: '25.38a846181' is not a finite number*" $output]
} -result {1 1}

test datasheet-refuse-9 {a report that does not parse is refused} -body {
    set folder [run_copy cut_report {
        set path [file join $folder report.json]
        set fh [open $path r]; set text [read $fh]; close $fh
        set fh [open $path w]; puts -nonewline $fh [string range $text 0 2000]; close $fh
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*does not parse as JSON*" $output]
} -result {1 1}

test datasheet-refuse-10 {a run with an expiry matrix missing is refused} -body {
    set folder [run_copy no_matrix {file delete -force [file join $folder spec expiry tt_sample_5]}]
    lassign [datasheet $folder] code output text
    list $code [string match "*holds 119 expiry matrices, but its table_expiry row has 120 values*" $output]
} -result {1 1}

test datasheet-refuse-11 {a headline that is neither end of its values is refused} -body {
    set folder [run_copy foreign_headline {
        edit [file join $folder report.json] {{"spec.compliance": 0.30719568509} {"spec.compliance": 0.25}}
    }]
    lassign [datasheet $folder] code output text
    list $code [string match "*row compliance: the report's figure 0.25 is neither end of its values*" $output]
} -result {1 1}

test datasheet-refuse-12 {a LEF pin off the block's edge is refused} -body {
    set lef [scratch_file off_edge.lef "MACRO rs_idac8\n  SIZE 10.000 BY 10.000 ;\n  PIN IOUT\n\
        \   DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met4 ;\n\
        \       RECT 4.000 4.000 5.000 9.000 ;\n    END\n  END IOUT\nEND rs_idac8\n"]
    lassign [datasheet [run_copy off_edge] -lef $lef] code output text
    list $code [string match "*pin IOUT on met4 touches no edge of the block*" $output]
} -result {1 1}

test datasheet-refuse-13 {a samples file of make mc200 that is garbled is refused} -body {
    set bad [scratch_file bad_samples.txt "commit = x\ncommand = y\ncorner = tt\ntemp = 27\nsamples = 1\nsample dnl_cal_lsb\n1 0.1\n"]
    lassign [datasheet [run_copy bad_samples] -mc200 $bad] code output text
    list $code [string match "*line 6: expected the columns 'sample dnl_cal_lsb inl_cal_lsb *" $output]
} -result {1 1}

# The UN set at 8 bits has 15 components, so SEL[14] is the last
test datasheet-refuse-14 {a SEL pin past the components and a pin of another name have no function} -body {
    list [::rsdac::datasheet::function {SEL[14]}] \
        [catch {::rsdac::datasheet::function {SEL[15]}} past] $past \
        [catch {::rsdac::datasheet::function TRIM} other] $other
} -result {{enable of component 14, 1 unit; high at VDD} 1 {pin SEL[15] has no known function} 1 {pin TRIM has no known function}}

test datasheet-settle {settling rows in the report are listed} -body {
    set folder [run_copy settle {
        edit [file join $folder report.json] {
            {"spec.startup_end": 2.78317} {"spec.startup_end": 2.78317,
  "spec.settle_127_128_half": 1.25}
            {"stretch row table_far,} {"stretch row settle_127_128_half, met: 1.25 us (at most 6) at ss temp=-40 sample 2; 2 values from 0.5 to 1.25",
    "stretch row table_far,}
        }
        set fh [open [file join $folder spec values.csv] a]
        puts $fh "settle_127_128_half,ss temp=-40 sample 1,0.5,us,layout"
        puts $fh "settle_127_128_half,ss temp=-40 sample 2,1.25,us,layout"
        close $fh
    }]
    lassign [datasheet $folder] code output text
    set row [dict get [table_rows $text] settle_127_128_half]
    list $code [string match "*| code 127 to 128, within 0.5 LSB | settle_127_128_half |*" $text] \
        [dict get $row greatest] [dict get $row result] [string match "*has no settling rows*" $text]
} -result {0 1 1.25 {met (stretch)} 0}

cleanupTests
