package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches post conditions.tcl]
source [file join $here helpers.tcl]

test conditions-1.1 {the include alone, with the 2xlo derived from the lo} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    set found [bench_conditions]
    list [dict get $found flo] [near [dict get $found f2lo] 1.885e9 1.0]
} -result {942.5e6 1}

test conditions-1.2 {a run's own lo overrides the include, and the 2xlo follows} -setup {
    set ::env(SIGNOFF_DIR) [file join $here cases conditions_run]
} -body {
    set found [bench_conditions]
    list [near [dict get $found flo] 925.2e6 1.0] [near [dict get $found f2lo] 1850.4e6 1.0] \
        [dict get $found conv_stop]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {1 1 0.5e-6}

test conditions-1.3 {an expression over a name that no earlier line sets fails} -body {
    derive [parameters [file join $here cases conditions_bad.spice]]
} -returnCodes error -match glob -result {*uses fref*}

test conditions-1.4 {an exponent in a number is not taken for a name} -body {
    dict get [derive {a 2 b {{1e-9*a}}}] b
} -result 2e-9

cleanupTests
