# rsdac test runner

package require tcltest
namespace import ::tcltest::*

# Note every file that fails
# runAllTests clears its counts and its list of failing files before it
# returns, so a trace keeps the verdict. The test files run in this
# interpreter's global scope, so the list has a name that no test uses.
set ::all_failing_files {}
trace add variable ::tcltest::failFiles write {apply {{name index operation} {
    lappend ::all_failing_files {*}$::tcltest::failFiles
}}}

# Run every test file here
set here [file dirname [file normalize [info script]]]
set temporary [file join [file dirname $here] build tests]
file mkdir $temporary
configure -testdir $here -tmpdir $temporary -singleproc 1 -verbose {start pass error}
runAllTests

# Fail the run on any failed test
if {[llength $::all_failing_files] > 0} {
    puts "tests failed in [lsort -unique $::all_failing_files]"
    exit 1
}
