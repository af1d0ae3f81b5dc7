set post_dir [file dirname [file normalize [info script]]]
source [file join $post_dir .. .. tcl measure.tcl]
source [file join $post_dir conditions.tcl]

proc run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc supply_volts {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

proc load_run {name} {
    measure::read_waveforms [file join [run_folder] $name.txt]
}

# each output's tone at fsupply against the tone at the supply pin, in dB; the
# drift term keeps a settling offset out of the tone
proc ripples {run} {
    set conditions [bench_conditions]
    dict with conditions {}
    set waves [load_run $run]
    set time [measure::column $waves time]
    set tone [measure::amplitude [dict get [measure::sine_fit $time [measure::column $waves supply] $fsupply $sup_from $sup_stop 1] $fsupply]]
    set found {}
    foreach channel {out_i out_q} {
        set fit [measure::sine_fit $time [measure::column $waves $channel] $fsupply $sup_from $sup_stop 1]
        lappend found [measure::db [expr {[measure::amplitude [dict get $fit $fsupply]] / $tone}]]
    }
    return $found
}
