# Three small lin and dc runs for the mc-summary tests
# Run from the project's root: tclsh tests/cases/mc200_runs.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require rsdac
cd $root

set folder tests/cases/mc200/spec
set hold $::rsdac::lin::hold
set off 1e-10

# Set each dc run's full scale in uA
set full_scale {1 25.9 2 26.3 3 25.5}

file delete -force $folder
for {set sample 1} {$sample <= 3} {incr sample} {
    set name tt_temp_27.0_sample_$sample
    puts "mc200_runs: writing sample $sample"

    # Write the clock and phase 1, and calibrate as the bench does
    # Phase 1 takes its components from a committed sample.
    set run [file join $folder lin $name]
    file mkdir $run
    ::rsdac::lin::start_files $run
    set components [::rsdac::files::components tests/cases/calibration_un8_seed$sample.txt]
    set currents [dict get $components values]
    set lines [list "0 [format %.12g $off]"]
    set state 1
    foreach current $currents {
        lappend lines "$state [format %.12g [expr {$off + $current}]]"
        incr state
    }
    ::rsdac::study::write_file [file join $run lin_states.txt] [join $lines \n]\n
    lassign [::rsdac::lin::calibrate_run [file join $run lin_states.txt] $run dnl] codes

    # Write phase 2 as a waveform that follows superposition exactly
    # Two points a hold keep each level flat up to the edge where it is
    # sampled, and the last level runs on past its sample.
    lassign [::rsdac::lin::read_table [file join $run lin_table.hex]] numbers
    set levels [::rsdac::lin::predicted $currents [lrange $numbers 0 255]]
    set lines [list "0 [format %.12g [expr {-$off - [lindex $levels [lindex $codes 0]]}]]"]
    set index 0
    foreach code $codes {
        set value [format %.12g [expr {-$off - [lindex $levels $code]}]]
        lappend lines "[format %.12g [expr {($index + 0.01) * $hold}]] $value" \
            "[format %.12g [expr {($index + 1) * $hold}]] $value"
        incr index
    }
    lappend lines "[format %.12g [expr {($index + 0.5) * $hold}]] $value"
    ::rsdac::study::write_file [file join $run lin_wave.txt] [join $lines \n]\n

    # Run the post script as signoff does
    set post [exec tclsh bin/rsdac lin-figures -folder $run]
    ::rsdac::study::write_file [file join $run post.log] $post\n

    # Write the dc run's log
    set dc [file join $folder dc $name]
    ::rsdac::study::write_file [file join $dc run.log] \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nifs_ua =\
        [format %.10e [dict get $full_scale $sample]]\nitotal_ua = 2.7400000000e+01\n"
}
puts "mc200_runs: wrote $folder"

# Write the samples file that the datasheet tests read
set gathered [::rsdac::mc200::gather $folder 3]
set run [dict create commit none command "tclsh tests/cases/mc200_runs.tcl" \
    corner [dict get $gathered corner] temp [dict get $gathered temp] samples 3]
::rsdac::study::write_file tests/cases/mc200/samples.txt \
    [::rsdac::mc200::samples_text $folder $run [dict get $gathered rows]]
puts "mc200_runs: wrote tests/cases/mc200/samples.txt"
