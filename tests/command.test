# Command-line help tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# List the subcommands that the usage line names
# Taken from the tool's own usage, so a new subcommand is tested too.
proc subcommands {} {
    lassign [run] code output
    if {![regexp {usage: rsdac (\S+)} $output -> names]} {
        error "no usage line in '$output'"
    }
    return [lsearch -all -inline -not -exact [split $names |] help]
}

# Judge one subcommand's help
# Gives the subcommand with the exit code, the title and the count of option
# lines that name an option, its state and a line on it.
proc judge_help {name} {
    lassign [run $name -help] code output
    set lines [split $output \n]
    set title [string match "rsdac $name: ?*" [lindex $lines 0]]
    set options [llength [lsearch -all -regexp $lines \
        {^  -\w+ +(required|default \S+|no default) +\S}]]
    set others [llength [lsearch -all -regexp [lrange $lines 1 end] {^  }]]
    return [list $name $code $title [expr {$options > 0 && $options == $others}]]
}

test help-1 {every subcommand answers -help with its options and exits 0} -body {
    set results {}
    foreach name [subcommands] {
        puts "command.test: $name -help"
        set result [judge_help $name]
        if {[lrange $result 1 end] ne {0 1 1}} {
            lappend results $result
        }
    }
    list [expr {[llength [subcommands]] >= 15}] $results
} -result {1 {}}

test help-2 {the help gives each option's default} -body {
    lassign [run weights -help] code output
    list $code [regexp -line {^  -format +default lines +\S} $output] \
        [regexp -line {^  -grouping +required +\S} $output]
} -result {0 1 1}

test help-3 {-help after other options still gives the help} -body {
    lassign [run calibrate -components nothing.txt -help] code output
    list $code [regexp -line {^  -criterion +default nearest +\S} $output]
} -result {0 1}

test help-4 {the study command gives the help of both steps} -body {
    lassign [run study -help] code output
    list $code [regexp -line {^-step point:$} $output] [regexp -line {^-step merge:$} $output] \
        [regexp -line {^  -script +required} $output]
} -result {0 1 1 1}

test help-5 {rsdac help lists every subcommand with its options} -body {
    lassign [run help] code output
    set missing {}
    foreach name [subcommands] {
        if {![regexp -line "^rsdac [string map {- \\-} $name]: " $output]} {
            lappend missing $name
        }
    }
    list $code $missing
} -result {0 {}}

test help-6 {rsdac help names one subcommand's options} -body {
    lassign [run help size] code output
    list $code [regexp -line {^  -max_area +default 2.0 +\S} $output]
} -result {0 1}

test help-8 {rsdac help answers -help with the whole help} -body {
    lassign [run help -help] code output
    list $code [string match "usage: rsdac SUBCOMMAND*" $output] [regexp -line {^rsdac veriloga: } $output]
} -result {0 1 1}

test help-7 {rsdac help refuses a name that is no subcommand} -body {
    lassign [run help layout] code output
    list $code [string match "*'layout' is no subcommand*" $output]
} -result {1 1}

test unknown-1 {an unknown option still fails with its name on every subcommand} -body {
    set results {}
    foreach name [subcommands] {
        set arguments [expr {$name eq "study" ? {-step point -colour red} : {-colour red}}]
        lassign [run $name {*}$arguments] code output
        if {$code != 1 || ![string match "*unknown option '-colour'*" $output]} {
            lappend results $name $code
        }
    }
    set results
} -result {}

test unknown-2 {an option without its value is still refused} -body {
    lassign [run weights -grouping] code output
    list $code [string match "*option '-grouping' has no value*" $output]
} -result {1 1}

test kit-1 {the tests refuse to run without PDK_ROOT} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set result [list [catch kit_root message] $message]
    set ::env(PDK_ROOT) $saved
    set result
} -result {1 {tests need PDK_ROOT set to the folder that holds sky130A}}

test kit-2 {the tests refuse a PDK_ROOT without sky130A} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    set result [list [catch kit_root message] [string match "tests need sky130A under PDK_ROOT*nokit" $message]]
    set ::env(PDK_ROOT) $saved
    set result
} -result {1 1}

cleanupTests
