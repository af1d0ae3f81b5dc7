source [file join [file dirname [file normalize [info script]]] common.tcl]

# return ratio of one loop from its voltage and current runs
proc loop_margin {name} {
    set folder [run_folder]
    lassign [measure::read_complex_pair [file join $folder ${name}_voltage.txt]] frequencies voltage_returned voltage_injected
    lassign [measure::read_complex_pair [file join $folder ${name}_current.txt]] current_frequencies current_returned current_injected
    if {$frequencies ne $current_frequencies} {
        error "the voltage and current runs of $name differ in frequency"
    }
    set loop [measure::double_injection $voltage_returned $voltage_injected $current_returned $current_injected]
    measure::phase_margin $frequencies [lmap point $loop {lindex $point 0}] [lmap point $loop {lindex $point 1}]
}

foreach tia {i q} {
    lappend differential [loop_margin dm_$tia]
    lappend common [loop_margin cm_$tia]
}

measure::figure dm_phase_margin_i_deg [lindex $differential 0]
measure::figure dm_phase_margin_q_deg [lindex $differential 1]
measure::figure cm_phase_margin_i_deg [lindex $common 0]
measure::figure cm_phase_margin_q_deg [lindex $common 1]
measure::figure dm_phase_margin_deg [measure::smallest $differential]
measure::figure cm_phase_margin_deg [measure::smallest $common]
