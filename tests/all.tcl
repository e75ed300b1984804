# rsdac test runner

# Read the command line
# -testdir and -tmpdir let the runner's own tests run it on stub files.
# nproc counts only the cores that the runner may use, so a run under
# taskset starts no more files than it has cores.
set here [file dirname [file normalize [info script]]]
set options [dict create -testdir $here -tmpdir [file join [file dirname $here] build tests] \
    -jobs {} -python {}]
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "all.tcl: unknown option '$option'; give -testdir, -tmpdir, -jobs or -python"
        exit 2
    }
    dict set options $option $value
}
set testdir [file normalize [dict get $options -testdir]]
set tmpdir [file normalize [dict get $options -tmpdir]]
set python [dict get $options -python]
set jobs [dict get $options -jobs]
if {$jobs eq "" && [catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "all.tcl: -jobs must be a whole number of at least 1, not '$jobs'"
    exit 2
}
file mkdir $tmpdir

# List the files
# With -python, each module of the numpy check in check/ runs as a file of
# its own beside the tcltest files.
set files [lmap path [lsort [glob -nocomplain -directory $testdir *.test]] {file tail $path}]
if {$python ne ""} {
    foreach path [lsort [glob -nocomplain -directory [file join $testdir check] test_*.py]] {
        lappend files check/[file tail $path]
    }
}
if {[llength $files] == 0} {
    puts "all.tcl: no test files in $testdir"
    exit 1
}

# Read the times of the last run
set record [file join $tmpdir durations.txt]
set durations {}
if {[file readable $record]} {
    set fh [open $record r]
    foreach line [split [read $fh] \n] {
        if {[string is list $line] && [llength $line] == 2 && [string is double -strict [lindex $line 1]]} {
            dict set durations {*}$line
        }
    }
    close $fh
}

# Order the files, slowest first
# A file with no time on record may be slow, so it starts ahead of the
# rest. A clean tree has no record and starts the files in name order.
set ranked {}
foreach name $files {
    set seconds [expr {[dict exists $durations $name] ? [dict get $durations $name] : "Inf"}]
    lappend ranked [list $seconds $name]
}
set waiting [lmap pair [lsort -real -decreasing -index 0 $ranked] {lindex $pair 1}]

# Draw the shared layouts
# common.tcl run as a script draws what several files read, so that the
# files that start together find it drawn. A failed drawing fails the run,
# and the files that need it still run and draw it for themselves.
set failing {}
set common [file join $testdir common.tcl]
if {[file exists $common]} {
    puts "all.tcl: drawing the shared layouts"
    set folder [file join $tmpdir files common]
    file mkdir $folder
    set failed [catch {exec [info nameofexecutable] $common -tmpdir $folder 2>@1} output]
    puts $output
    if {$failed} {
        puts "all.tcl: common.tcl failed to draw the shared layouts"
        lappend failing common.tcl
    }
}

# Start one file in a process of its own
# Each file has its own temporary folder, because the scratch folders of
# files that run side by side would otherwise be one. pytest runs with its
# cache off for the same reason.
proc start {name} {
    set folder [file join $::tmpdir files [file rootname $name]]
    file mkdir $folder
    set path [file join $::testdir $name]
    if {[file extension $name] eq ".py"} {
        set command [list $::python -m pytest -q -p no:cacheprovider --basetemp $folder $path]
    } else {
        set command [list [info nameofexecutable] $path \
            -testdir $::testdir -tmpdir $folder -verbose {start pass error}]
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set ::pipes($name) $pipe
    set ::outputs($name) {}
    set ::starts($name) [clock milliseconds]
    fileevent $pipe readable [list collect $name]
}

# Start files while cores are free
proc fill {} {
    while {[llength $::waiting] > 0 && $::running < $::jobs} {
        set ::waiting [lassign $::waiting name]
        incr ::running
        start $name
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

# Collect a file's output
proc collect {name} {
    set pipe $::pipes($name)
    append ::outputs($name) [read $pipe]
    if {[eof $pipe]} {
        finish $name
    }
}

# Give the verdict word and its detail for a tcltest file
# A file passes only when it exits with code 0 and prints its tcltest
# summary with no failed test. A file that stops before cleanupTests
# prints no summary, and that is a failure whatever its exit code.
proc judge_tcltest {name ending output} {
    set pattern "^[regsub -all {\W} $name {\\&}]:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$"
    set summary [regexp -all -inline -line $pattern $output]
    if {[llength $summary] == 0} {
        return [list failed "no tcltest summary, exited with $ending"]
    }
    lassign [lrange $summary end-4 end] line total passed skipped failed
    foreach count {total passed skipped failed} {
        dict incr ::counts $count [set $count]
    }
    if {$ending ne "code 0"} {
        return [list failed "exited with $ending after its summary"]
    }
    if {$failed > 0} {
        return [list failed "$failed of $total tests failed"]
    }
    return [list passed "$total tests, $skipped skipped"]
}

# Give the verdict word and its detail for a pytest module
# pytest exits with code 0 only when every test passed.
proc judge_pytest {ending output} {
    set found [regexp -all -inline -line {^=*\s*(\S.*) in [0-9.]+s\M.*$} $output]
    if {[llength $found] == 0} {
        return [list failed "no pytest summary, exited with $ending"]
    }
    set summary [lindex $found end]
    if {$ending ne "code 0"} {
        return [list failed "$summary, exited with $ending"]
    }
    return [list passed $summary]
}

# Judge a file that has ended
proc finish {name} {
    set pipe $::pipes($name)
    fconfigure $pipe -blocking 1
    set ending "code 0"
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set ending "code [lindex $code 2]"}
            CHILDKILLED {set ending "signal [lindex $code 2]"}
            default {set ending $message}
        }
    }
    set seconds [expr {([clock milliseconds] - $::starts($name)) / 1000.0}]
    dict set ::durations $name [format %.1f $seconds]
    incr ::running -1
    incr ::done

    # Print the verdict
    if {[file extension $name] eq ".py"} {
        lassign [judge_pytest $ending $::outputs($name)] word detail
    } else {
        lassign [judge_tcltest $name $ending $::outputs($name)] word detail
    }
    if {$word eq "failed"} {
        lappend ::failing $name
    }
    set ::verdicts($name) "$word, $detail"
    puts "all.tcl: $name $word in [format %.1f $seconds] s, $detail ($::done of [llength $::files] files ended)"
    flush stdout
    fill
}

# Stop on an error in the runner itself
# An error in a file's handler would otherwise leave the run waiting for
# that file forever.
interp bgerror {} {apply {{message options} {
    puts stderr "all.tcl: the runner failed: [dict get $options -errorinfo]"
    exit 1
}}}

# Run every file
puts "all.tcl: running [llength $files] files in $testdir, $jobs at a time, slowest first"
flush stdout
set counts [dict create total 0 passed 0 skipped 0 failed 0]
set running 0
set done 0
set began [clock milliseconds]
fill
vwait finished

# Record the times for the next run
set fh [open $record w]
dict for {name seconds} $durations {
    if {$name in $files} {
        puts $fh [list $name $seconds]
    }
}
close $fh

# Print each file's output in name order
foreach name $files {
    puts "\n==== $name $verdicts($name)"
    puts -nonewline $outputs($name)
}

# Print the totals
# The totals count the tcltest files' tests. Each pytest module gives its
# own count in its verdict.
set seconds [format %.1f [expr {([clock milliseconds] - $began) / 1000.0}]]
puts "\nall.tcl:\tTotal\t[dict get $counts total]\tPassed\t[dict get $counts passed]\tSkipped\t[dict get $counts skipped]\tFailed\t[dict get $counts failed]"
puts "all.tcl: [llength $files] files in $seconds s, $jobs at a time"

# Note every file that fails
if {[llength $failing] > 0} {
    puts "tests failed in [lsort -unique $failing]"
    exit 1
}
