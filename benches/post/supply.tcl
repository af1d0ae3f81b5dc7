source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}

set waves [load_run supply]
set time [measure::column $waves time]

# the supply tone as it reached the pin, against the outputs at the same frequency;
# the drift term keeps a settling offset out of the tone
set tone [measure::amplitude [dict get [measure::sine_fit $time [measure::column $waves supply] $fsupply $sup_from $sup_stop 1] $fsupply]]
foreach channel {out_i out_q} {
    set fit [measure::sine_fit $time [measure::column $waves $channel] $fsupply $sup_from $sup_stop 1]
    lappend ripples [measure::db [expr {[measure::amplitude [dict get $fit $fsupply]] / $tone}]]
}

measure::figure ripple_i_db [lindex $ripples 0]
measure::figure ripple_q_db [lindex $ripples 1]
measure::figure ripple_db [measure::largest $ripples]
