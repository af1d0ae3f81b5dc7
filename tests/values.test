package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file dirname $here]
set limits [file join $repository signoff kislo.limits.toml]
set config [file join $repository signoff kislo.toml]
set pending [file join $repository signoff pending]

# every place of every configured row, as a complete run would write it
proc complete_values {} {
    set lines {}
    foreach row {function compression_20dbm conversion_gain rejection_20mhz wakeup_settling wakeup_order noise_figure compression_17dbm} {
        foreach corner {typ slow_cold slow_hot fast_hot} {
            lappend lines "$row,$corner,1.5,dB,schematic"
        }
    }
    lappend lines "function_typ,typ,33.0,dB,schematic" "active_power,typ,13.0,mW,schematic"
    foreach corner {typ slow_cold slow_hot fast_hot} {
        foreach sample {1 2 3} {
            lappend lines "supply_rejection,$corner sample $sample,-50,dB,schematic"
        }
        lappend lines "powerdown_current,$corner temp=85,1.0,uA,schematic"
        foreach temp {-40 85} {
            lappend lines "tia_phase_margin,$corner temp=$temp,90,deg,schematic" "cmfb_phase_margin,$corner temp=$temp,80,deg,schematic"
        }
    }
    return $lines
}

proc check_values {name lines} {
    set path [file join [tcltest::temporaryDirectory] $name.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    set command [list tclsh [file join $::repository tools values_check.tcl] $::limits $::config $::pending $path]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list fail $output]
    }
    return [list pass $output]
}

test values-1.1 {a complete run passes} -body {
    lindex [check_values complete [complete_values]] 0
} -result pass

test values-1.2 {a missing mismatch sample fails} -body {
    set lines [lsearch -all -inline -not -exact [complete_values] "supply_rejection,fast_hot sample 2,-50,dB,schematic"]
    check_values sample $lines
} -match glob -result {fail *supply_rejection at fast_hot: 2 of 3 mismatch samples*}

test values-1.3 {a missing corner fails} -body {
    set lines [lsearch -all -inline -not -exact [complete_values] "conversion_gain,slow_hot,1.5,dB,schematic"]
    check_values corner $lines
} -match glob -result {fail *conversion_gain at slow_hot*}

test values-1.4 {a missing temperature fails} -body {
    set lines [lsearch -all -inline -not -exact [complete_values] "cmfb_phase_margin,slow_cold temp=-40,80,deg,schematic"]
    check_values temperature $lines
} -match glob -result {fail *cmfb_phase_margin at slow_cold temp=-40*}

test values-1.5 {a value that is no number fails} -body {
    check_values garbled [linsert [complete_values] 0 "conversion_gain,typ,nan,dB,schematic"]
} -match glob -result {fail *holds no finite number*}

test values-1.7 {a stretch row with no values is named, not failed} -body {
    check_values stretch [lsearch -all -inline -not -glob [complete_values] "compression_17dbm,*"]
} -match glob -result {pass *not checked, stretch rows that gate nothing: noise_figure, compression_17dbm*}

test values-1.6 {a missing file fails} -body {
    catch {exec tclsh [file join $::repository tools values_check.tcl] $::limits $::config $::pending [file join $here cases no_such_values.csv] 2>@1} output
    set output
} -match glob -result {no file*}

cleanupTests
