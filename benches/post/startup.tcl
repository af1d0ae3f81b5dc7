source [file join [file dirname [file normalize [info script]]] lo_core.tcl]

set threshold [switch_threshold]

# the release moved over one 2xlo period
set errors 0
set startup_overlap 0.0
for {set run 0} {$run < $startup_runs} {incr run} {
    set waves [load_run startup_$run]
    set time [measure::column $waves time]
    set released [measure::first_rise $time [measure::column $waves enable] $half 0]
    set intervals [lmap phase $phases {edges::intervals $time [measure::column $waves g$phase] $threshold}]
    lassign [edges::first_after $intervals $released] first
    if {$first != 0} {
        incr errors
    }
    set startup_overlap [expr {max($startup_overlap, [edges::overlap_after $intervals $released])}]
}
measure::figure switch_threshold_v $threshold
measure::figure startup_overlap_ps [expr {$startup_overlap * 1e12}]
measure::figure first_phase_errors $errors
