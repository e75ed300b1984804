# Test runner and shared drawing tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set runner [file join $root tests all.tcl]
set python [file join $root build venv bin python]
testConstraint pytest [file executable $python]

# Run the runner on stub files in a folder of their own
# Gives the exit code and all output. A stub is named by its path under
# tests/cases/runner. A record of times, if given, is written where the
# runner keeps the last run's times.
proc run_stubs {name stubs {jobs 2} {record {}}} {
    set folder [fresh $name]
    file mkdir [file join $folder tests check] [file join $folder build]
    foreach stub $stubs {
        file copy [file join $::cases runner $stub] [file join $folder tests $stub]
    }
    if {$record ne ""} {
        set fh [open [file join $folder build durations.txt] w]
        puts -nonewline $fh $record
        close $fh
    }
    set failed [catch {exec tclsh $::runner -testdir [file join $folder tests] \
        -tmpdir [file join $folder build] -jobs $jobs -python $::python 2>@1} output options]
    set code [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [regsub {\nchild process exited abnormally$} $output {}]]
}

# Give each file's verdict word in the order the verdicts were printed
proc verdicts {output} {
    set result {}
    foreach {line name word} [regexp -all -inline -line {^all\.tcl: (\S+) (passed|failed) in } $output] {
        lappend result $name $word
    }
    return $result
}

# Give the verdict line of one file
proc verdict_of {output name} {
    set pattern "^all\\.tcl: [string map {. \\.} $name] (\\w+) in \[0-9.\]+ s, (.*) \\(\\d+ of \\d+ files ended\\)$"
    regexp -line $pattern $output -> word detail
    return "$word, $detail"
}

# Give the files in the order their outputs were printed
proc outputs {output} {
    lmap {line name} [regexp -all -inline -line {^==== (\S+)} $output] {set name}
}

test runner-1 {files that pass pass the run, with their totals} -body {
    lassign [run_stubs passing {pass.test late.test}] code output
    list $code [verdicts $output] \
        [string match "*all.tcl:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0\n*" $output] \
        [string match "*tests failed in*" $output]
} -result {0 {pass.test passed late.test passed} 1 0}

test runner-2 {outputs print in name order after the verdicts print as files end} -body {
    lassign [run_stubs order {pass.test late.test}] code output
    list [lmap {name word} [verdicts $output] {set name}] [outputs $output] \
        [string match "*==== late.test passed*late-1*==== pass.test passed*pass-2*" $output]
} -result {{pass.test late.test} {late.test pass.test} 1}

test runner-3 {a failing test fails the run and names its file} -body {
    lassign [run_stubs failing {pass.test fail.test}] code output
    list $code [verdict_of $output fail.test] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, 1 of 2 tests failed} {tests failed in fail.test}}

test runner-4 {a file that stops with an error before its summary fails the run} -body {
    lassign [run_stubs crashing {pass.test crash.test}] code output
    list $code [verdict_of $output crash.test] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, no tcltest summary, exited with code 1} {tests failed in crash.test}}

test runner-5 {a file that exits with code 0 before its summary fails the run} -body {
    lassign [run_stubs silent {pass.test silent.test}] code output
    list $code [verdict_of $output silent.test] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, no tcltest summary, exited with code 0} {tests failed in silent.test}}

test runner-6 {a file that exits with an error after a clean summary fails the run} -body {
    lassign [run_stubs exiting {pass.test exits.test}] code output
    list $code [verdict_of $output exits.test] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, exited with code 3 after its summary} {tests failed in exits.test}}

test runner-7 {every failing file is noted and the passing one still runs} -body {
    lassign [run_stubs several {pass.test fail.test crash.test silent.test}] code output
    list $code [dict get [verdicts $output] pass.test] [lindex [split [string trim $output] \n] end]
} -result {1 passed {tests failed in crash.test fail.test silent.test}}

test runner-8 {one file at a time starts in name order without a record} -body {
    lassign [run_stubs unrecorded {pass.test late.test} 1] code output
    verdicts $output
} -result {late.test passed pass.test passed}

test runner-9 {the slowest file on record starts first and the times are kept} -body {
    lassign [run_stubs recorded {pass.test late.test} 1 "late.test 0.5\npass.test 9.0\n"] code output
    set fh [open [file join $scratch recorded build durations.txt] r]
    set record [read $fh]
    close $fh
    list [verdicts $output] [lsort [lmap line [split [string trim $record] \n] {lindex $line 0}]]
} -result {{pass.test passed late.test passed} {late.test pass.test}}

test runner-10 {a file without a record starts ahead of the recorded ones} -body {
    lassign [run_stubs partly {pass.test late.test} 1 "late.test 0.5\n"] code output
    verdicts $output
} -result {pass.test passed late.test passed}

test runner-11 {a count of files at once below one is refused} -body {
    run_stubs refused {pass.test} 0
} -result {2 {all.tcl: -jobs must be a whole number of at least 1, not '0'}}

test runner-12 {a pytest module runs beside the tcltest files} -constraints pytest -body {
    lassign [run_stubs pytest_passing {pass.test check/test_pass.py}] code output
    list $code [verdict_of $output check/test_pass.py] [string match "*tests failed in*" $output]
} -result {0 {passed, 1 passed} 0}

test runner-13 {a failing pytest module fails the run and is named} -constraints pytest -body {
    lassign [run_stubs pytest_failing {pass.test check/test_fail.py}] code output
    list $code [verdict_of $output check/test_fail.py] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, 1 failed, 1 passed, exited with code 1} {tests failed in check/test_fail.py}}

test runner-14 {a pytest module that cannot be imported fails the run} -constraints pytest -body {
    lassign [run_stubs pytest_broken {pass.test check/test_broken.py}] code output
    list $code [verdict_of $output check/test_broken.py] [lindex [split [string trim $output] \n] end]
} -result {1 {failed, 1 error, exited with code 2} {tests failed in check/test_broken.py}}

test runner-15 {a failed shared drawing fails the run and the files still run} -body {
    set folder [fresh broken_drawing]
    file mkdir [file join $folder tests]
    file copy [file join $cases runner pass.test] [file join $folder tests]
    file copy [file join $cases runner common_broken.tcl] [file join $folder tests common.tcl]
    set failed [catch {exec tclsh $runner -testdir [file join $folder tests] \
        -tmpdir [file join $folder build] -jobs 1 2>@1} output]
    list $failed [verdicts $output] [string match "*common.tcl: drawing the stub layout*" $output] \
        [lindex [split [string trim [regsub {\nchild process exited abnormally$} $output {}]] \n] end]
} -result {1 {pass.test passed} 1 {tests failed in common.tcl}}

# Run common.tcl in a copy of the sources, as the runner does
proc draw_shared {copy} {
    exec tclsh [file join $copy tests common.tcl] -tmpdir [file join $copy build tests files common]
    return [file join $copy build tests layout rs_idac8.gds]
}

# Copy the sources with their times set an hour back
# A drawing made now is then newer than all of them.
proc shared_copy {name} {
    set copy [block_copy $name]
    set hour_ago [expr {[clock seconds] - 3600}]
    foreach folder {layout rsdac tests} {
        foreach path [glob -type f -directory [file join $copy $folder] *] {
            file mtime $path $hour_ago
        }
    }
    return [list $copy $hour_ago]
}

test shared-1 {a drawing newer than its sources is reused} -body {
    lassign [shared_copy shared_reused] copy hour_ago
    set gds [draw_shared $copy]
    file mtime $gds [expr {$hour_ago + 60}]
    draw_shared $copy
    expr {[file mtime $gds] - $hour_ago}
} -result 60

test shared-2 {a drawing older than one of its sources is drawn again} -body {
    lassign [shared_copy shared_stale] copy hour_ago
    set gds [draw_shared $copy]
    file mtime $gds [expr {$hour_ago + 60}]
    file mtime [file join $copy layout rs_unit.tcl] [expr {$hour_ago + 120}]
    draw_shared $copy
    expr {[file mtime $gds] > $hour_ago + 120}
} -result 1

cleanupTests
