source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}

set waves [load_run powerdown]
set time [measure::column $waves time]
foreach {name column} {idd_ua total idd_bias_ua bias idd_lnta_ua lnta idd_lo_core_ua lo_core idd_tias_ua tias} {
    measure::figure $name [expr {1e6 * [measure::mean $time [measure::column $waves $column] $pd_from $pd_stop]}]
}
