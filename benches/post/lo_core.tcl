source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $post_dir .. .. tcl edges.tcl]

# windows, steps and start-up points of the lo_core benches
proc lo_core_conditions {} {
    parameters [file join $::post_dir .. lo_core_loads.spice]
}

# gate voltage of the switch slice at 100 nA per square, its source at the baseband level
proc switch_threshold {} {
    set sweep [load_run threshold]
    set squares [expr {8.0 / 0.13}]
    measure::first_rise [measure::column $sweep gate] [measure::column $sweep drain] [expr {100e-9 * $squares}] 0
}

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]
set lo_core [lo_core_conditions]
dict with lo_core {}
set phases {0 90 180 270}
set half [expr {$vdd / 2}]
