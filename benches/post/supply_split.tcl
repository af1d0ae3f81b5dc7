source [file join [file dirname [file normalize [info script]]] common.tcl]

# the tone on lo_core's supply pin against the outputs
set ripples [ripples supply_split]
measure::figure core_ripple_i_db [lindex $ripples 0]
measure::figure core_ripple_q_db [lindex $ripples 1]
