source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]

foreach turn {0 180 90} {
    set waves($turn) [load_run conversion_$turn]
    set time($turn) [measure::column $waves($turn) time]
    lappend edges [measure::first_rise $time($turn) [measure::column $waves($turn) gate0] [expr {$vdd / 2}] $tlo]
    foreach channel {out_i out_q} {
        set fit($turn,$channel) [measure::sine_fit $time($turn) [measure::column $waves($turn) $channel] $foffset $conv_from $conv_stop]
    }
}
set edge [measure::same_edges $edges 20e-12]

# per-channel gains referred to the matched port: the 0/180 pair gives the
# in-phase part and the offset, the 90 degree run less that offset the quadrature part
set port [expr {$emf_wanted / 2}]
foreach channel {out_i out_q} {
    set in_phase [measure::half_difference $fit(0,$channel) $fit(180,$channel) dc]
    set quadrature [measure::less_offset $fit(0,$channel) $fit(180,$channel) $fit(90,$channel) dc]
    set wanted [measure::channel_gain $in_phase $quadrature $port]
    set offset [expr {[measure::amplitude [measure::half_difference $fit(0,$channel) $fit(180,$channel) $foffset]] / $port}]
    lappend gains [measure::db $wanted]
    lappend rejections [expr {[measure::db $wanted] - [measure::db $offset]}]
}

# supply power over the read window of the first run
set supply [measure::column $waves(0) supply_i]
set power [expr {$vdd * [measure::mean $time(0) $supply $conv_from $conv_stop] * 1e3}]
set lnta [expr {1e3 * [measure::mean $time(0) [measure::column $waves(0) lnta_i] $conv_from $conv_stop]}]

# reflection at the port at the lo frequency
set frequencies [list $flo [expr {$flo + $foffset}]]
set volts [measure::sine_fit $time(0) [measure::column $waves(0) port_v] $frequencies $conv_from $conv_stop]
set amps [measure::sine_fit $time(0) [measure::column $waves(0) port_i] $frequencies $conv_from $conv_stop]
set reflection [measure::reflection_db [dict get $volts $flo] [dict get $amps $flo] 50.0]

measure::figure gain_i_db [lindex $gains 0]
measure::figure gain_q_db [lindex $gains 1]
measure::figure gain_db [measure::smallest $gains]
measure::figure rejection_db [measure::smallest $rejections]
measure::figure power_mw $power
measure::figure lnta_ma $lnta
measure::figure s11_db $reflection
measure::figure phase_edge_ns [expr {$edge * 1e9}]

# a gain read through a mismatched port is no gain from a matched one
if {$reflection > -10.0} {
    puts stderr "the port reflects [format %.1f $reflection] dB at the lo frequency, above -10 dB"
    exit 1
}
