source [file join [file dirname [file normalize [info script]]] common.tcl]

foreach {name file} {dm_phase_margin_deg dm_loop cm_phase_margin_deg cm_loop} {
    lassign [measure::read_complex [file join [run_folder] $file.txt]] frequencies reals imaginaries
    measure::figure $name [measure::phase_margin $frequencies $reals $imaginaries]
}
