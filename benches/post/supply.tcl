source [file join [file dirname [file normalize [info script]]] common.tcl]

set ripples [ripples supply]
measure::figure ripple_i_db [lindex $ripples 0]
measure::figure ripple_q_db [lindex $ripples 1]
measure::figure ripple_db [measure::largest $ripples]
