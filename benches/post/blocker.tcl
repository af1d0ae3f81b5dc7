source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]
set blocker [expr {$flo + $foffset}]

# levels: none and -20 dBm, each a pair with the wanted tone reversed
foreach level {0 1} {
    foreach turn {0 180} {
        set waves($level,$turn) [load_run blocker_${level}_$turn]
        set time($level,$turn) [measure::column $waves($level,$turn) time]
        lappend edges [measure::first_rise $time($level,$turn) [measure::column $waves($level,$turn) gate0] [expr {$vdd / 2}] $tlo]
        foreach channel {out_i out_q} {
            # the blocker's 20 MHz beat and any drift are fitted out of the level
            set fit($level,$turn,$channel) [measure::sine_fit $time($level,$turn) [measure::column $waves($level,$turn) $channel] $foffset $blk_from $blk_stop 1]
        }
    }
}
measure::same_edges $edges 20e-12

# wanted-signal gain at each level, from the I/Q vector of the pair
set port [expr {$emf_wanted / 2}]
foreach level {0 1} {
    set i [measure::half_difference $fit($level,0,out_i) $fit($level,180,out_i) dc]
    set q [measure::half_difference $fit($level,0,out_q) $fit($level,180,out_q) dc]
    lappend gains [measure::db [measure::channel_gain $i $q $port]]
}

# lnta drain swing at the blocker frequency at -20 dBm; a blocker that never
# reached the drain voids the run
set frequencies [list $flo $blocker]
set quiet [measure::sine_fit $time(0,0) [measure::column $waves(0,0) drain] $frequencies $blk_from $blk_stop]
set loud [measure::sine_fit $time(1,0) [measure::column $waves(1,0) drain] $frequencies $blk_from $blk_stop]
set swing [measure::amplitude [dict get $loud $blocker]]
measure::blocker_present $swing [measure::amplitude [dict get $quiet $blocker]] 5e-3

measure::figure gain_db [lindex $gains 0]
measure::figure compression_db [expr {[lindex $gains 0] - [lindex $gains 1]}]
measure::figure drain_swing_mv [expr {1e3 * $swing}]
