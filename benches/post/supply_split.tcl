source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}

set waves [load_run supply_split]
set time [measure::column $waves time]

# the tone on lo_core's supply pin against the outputs at the same frequency
set tone [measure::amplitude [dict get [measure::sine_fit $time [measure::column $waves supply] $fsupply $sup_from $sup_stop 1] $fsupply]]
foreach channel {out_i out_q} {
    set fit [measure::sine_fit $time [measure::column $waves $channel] $fsupply $sup_from $sup_stop 1]
    lappend ripples [measure::db [expr {[measure::amplitude [dict get $fit $fsupply]] / $tone}]]
}

measure::figure core_ripple_i_db [lindex $ripples 0]
measure::figure core_ripple_q_db [lindex $ripples 1]
