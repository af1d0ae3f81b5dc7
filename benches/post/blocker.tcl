source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]
set blocker [expr {$flo + $foffset}]

# read windows: no blocker, -20 dBm, -17 dBm
set windows [list [expr {$blk_on20 - $blk_read}] $blk_on20 \
    [expr {$blk_on17 - $blk_read}] $blk_on17 \
    [expr {$blk_stop - $blk_read}] $blk_stop]

foreach turn {0 180} {
    set waves($turn) [load_run blocker_$turn]
    set time($turn) [measure::column $waves($turn) time]
    lappend edges [measure::first_rise $time($turn) [measure::column $waves($turn) gate0] [expr {$vdd / 2}] $tlo]
    foreach channel {out_i out_q} {
        set values [measure::column $waves($turn) $channel]
        foreach {from to} $windows {
            # the blocker's 20 MHz beat and any drift are fitted out of the level
            lappend fit($turn,$channel) [measure::sine_fit $time($turn) $values $foffset $from $to 1]
        }
    }
}
measure::same_edges $edges 20e-12

# wanted-signal gain in each window, from the I/Q vector of the pair
set port [expr {$emf_wanted / 2}]
foreach index {0 1 2} {
    set i [measure::half_difference [lindex $fit(0,out_i) $index] [lindex $fit(180,out_i) $index] dc]
    set q [measure::half_difference [lindex $fit(0,out_q) $index] [lindex $fit(180,out_q) $index] dc]
    lappend gains [measure::db [measure::channel_gain $i $q $port]]
}

# lnta drain swing at the blocker frequency, -20 dBm window, against the
# window without a blocker; a blocker that never reached the drain voids the run
lassign [lrange $windows 0 1] from to
set quiet [measure::sine_fit $time(0) [measure::column $waves(0) drain] [list $flo $blocker] $from $to]
lassign [lrange $windows 2 3] from to
set drain [measure::sine_fit $time(0) [measure::column $waves(0) drain] [list $flo $blocker] $from $to]
if {[measure::amplitude [dict get $drain $blocker]] < 10 * [measure::amplitude [dict get $quiet $blocker]]} {
    puts stderr "no blocker at the lnta drain: [measure::amplitude [dict get $drain $blocker]] V at [expr {$blocker / 1e6}] MHz"
    exit 1
}

measure::figure gain_db [lindex $gains 0]
measure::figure compression_db [expr {[lindex $gains 0] - [lindex $gains 1]}]
measure::figure compression_17dbm_db [expr {[lindex $gains 0] - [lindex $gains 2]}]
measure::figure drain_swing_mv [expr {1e3 * [measure::amplitude [dict get $drain $blocker]]}]
