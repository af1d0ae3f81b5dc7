package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file normalize [file join $here ..]]
set cases [file join $here cases]

proc supply_table {args} {
    exec tclsh [file join $::repository tools supply_table.tcl] {*}$args 2>@1
}

test supply_table-1.1 {every sample listed with its status, the miss counted} -body {
    set page [supply_table [file join $cases supply_runs] [file join $cases run.commit] 2 slow_cold]
    list [regexp {commit abc1234} $page] [regexp {slow_cold, worst -33.0 dB} $page] \
        [regexp -all {\- met} $page] [regexp -all {\- missed} $page] [regexp {1 samples miss the limit} $page]
} -result {1 1 1 1 1}

test supply_table-1.2 {a sample without its run fails the page} -body {
    supply_table [file join $cases supply_runs] [file join $cases run.commit] 3 slow_cold
} -returnCodes error -match glob -result {*no figures for slow_cold sample 3*}

test supply_table-1.3 {a sample without a channel's figure fails the page} -body {
    supply_table [file join $cases supply_missing] [file join $cases run.commit] 1 slow_cold
} -returnCodes error -match glob -result {*has no ripple_q_db*}

cleanupTests
