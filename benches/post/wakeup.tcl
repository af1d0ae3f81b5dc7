source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]

set waves [load_run wakeup]
set time [measure::column $waves time]
set enable_at [measure::first_rise $time [measure::column $waves enable] [expr {$vdd / 2}] 0]
set lo_at [measure::first_rise $time [measure::column $waves lo_enable] [expr {$vdd / 2}] $enable_at]

# bias, every tia common mode and the rf node, each against its final value;
# a 50 ns running mean takes out the rf and the 20 MHz blocker beat
set read_from [expr {$wake_stop - $wake_read}]
set last $enable_at
foreach node {vcmo lnta_gate cm_in_i cm_in_q cm_out_i cm_out_q rf} {
    set values [measure::column $waves $node]
    set final [measure::mean $time $values $read_from $wake_stop]
    lassign [measure::running_mean $time $values 50e-9 5e-9] centres means
    set settled [measure::settle_time $centres $means $final 0.01]
    measure::figure settle_${node}_us [expr {($settled - $enable_at) * 1e6}]
    set last [measure::largest [list $last $settled]]
}

# wanted sideband per channel over the read window; the drift term keeps a
# settling offset out of a window shorter than a period
set port [expr {$emf_wanted / 2}]
set frequencies [list $fwanted [expr {$foffset - $fwanted}] $foffset [expr {$foffset + $fwanted}]]
foreach channel {out_i out_q} {
    set fit [measure::sine_fit $time [measure::column $waves $channel] $frequencies $read_from $wake_stop 1]
    lappend gains [measure::db [expr {[measure::amplitude [dict get $fit $fwanted]] / $port}]]
}

measure::figure settle_us [expr {($last - $enable_at) * 1e6}]
measure::figure lo_release_us [expr {($lo_at - $enable_at) * 1e6}]
measure::figure lo_margin_us [expr {($lo_at - $last) * 1e6}]
measure::figure gain_i_db [lindex $gains 0]
measure::figure gain_q_db [lindex $gains 1]
measure::figure gain_db [measure::smallest $gains]
measure::figure drain_peak_v [measure::peak $time [measure::column $waves drain] 0 $wake_stop]
