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
