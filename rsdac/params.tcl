# Block parameter reader

namespace eval ::rsdac::params {
    variable required {
        unit_m1_w unit_m1_l unit_m2_w unit_m2_l unit_m3_w unit_m3_l
        ref_last_chain ref_m1_w ref_m1_l ref_cascode_w ref_cascode_l
        vbc_copy_count vbc_pfet_w vbc_pfet_l vbc_diode_w vbc_diode_l
        array_columns array_rows ref_count
        antenna_row_w antenna_row_l antenna_foot_w antenna_foot_l
    }
    variable filter_required {
        bank_bits unit_w unit_l c2_units junction_length
        trim_n_w trim_n_l trim_p_w trim_p_l phase_n_w phase_n_l phase_p_w phase_p_l
        inverter_n_w inverter_n_l inverter_p_w inverter_p_l
        clock_stages clock_delay_n_w clock_delay_n_l clock_delay_p_w clock_delay_p_l
    }
}

# Read a parameter file
# The file runs in a safe interpreter that knows only 'kit' and 'param', so a
# typing error stops the read instead of running as code. The block names
# the list of parameters that the file must set.
proc ::rsdac::params::read {path {block rs_idac8}} {
    switch -- $block {
        rs_idac8 {set required $::rsdac::params::required}
        rs_sclpf {set required $::rsdac::params::filter_required}
        default  {::rsdac::refuse "block '$block' is not known; the blocks are rs_idac8, rs_sclpf"}
    }
    if {![file readable $path]} {
        ::rsdac::refuse "parameter file $path is missing or unreadable"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh

    # Collect the settings
    set interp [interp create -safe]
    set ::rsdac::params::collected [dict create]
    interp alias $interp kit {} ::rsdac::params::collect kit
    interp alias $interp param {} ::rsdac::params::collect
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    if {$failed} {
        ::rsdac::refuse "parameter file $path: $message"
    }
    set params $::rsdac::params::collected

    # Check the set is complete
    if {![dict exists $params kit]} {
        ::rsdac::refuse "parameter file $path names no kit"
    }
    foreach name $required {
        if {![dict exists $params $name]} {
            ::rsdac::refuse "parameter file $path lacks parameter $name"
        }
    }
    return $params
}

# Record one setting
proc ::rsdac::params::collect {name args} {
    if {[llength $args] != 1} {
        error "usage: $name value"
    }
    set value [lindex $args 0]
    if {$name ne "kit" && ![string is double -strict $value]} {
        error "parameter $name is not a number: '$value'"
    }
    if {[dict exists $::rsdac::params::collected $name]} {
        error "parameter $name is set twice"
    }
    dict set ::rsdac::params::collected $name $value
}

# Read the block's own file
proc ::rsdac::params::block {} {
    return [read [file join $::rsdac::home rs_idac8_params.tcl]]
}

# Read the filter's own file
proc ::rsdac::params::filter {} {
    return [read [file join $::rsdac::home rs_sclpf_params.tcl] rs_sclpf]
}
