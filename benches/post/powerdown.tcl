source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]

set waves [load_run powerdown]
set time [measure::column $waves time]
set clock [measure::column $waves clock]

# whole refclk periods, rising edge to rising edge, so the flops' charge per edge counts exactly
if {[lindex $clock 0] > $vdd / 2} {
    error "refclk starts high, which can leave the clock gate's latch mid-rail"
}
set edges {}
set after $pd_from
while {![catch {measure::first_rise $time $clock [expr {$vdd / 2}] $after} edge] && $edge <= $pd_stop} {
    lappend edges $edge
    set after [expr {$edge + 0.5 / $fref}]
}
if {[llength $edges] < 2} {
    error "fewer than two refclk edges between $pd_from and $pd_stop"
}
set from [lindex $edges 0]
set to [lindex $edges end]

foreach {name column} {idd_ua total idd_bias_ua bias idd_lnta_ua lnta idd_lo_core_ua lo_core idd_tias_ua tias idd_logic_ua logic} {
    measure::figure $name [expr {1e6 * [measure::mean $time [measure::column $waves $column] $from $to]}]
}
