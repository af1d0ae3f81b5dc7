source [file join [file dirname [file normalize [info script]]] common.tcl]

set conditions [bench_conditions]
dict with conditions {}
set vdd [supply_volts]

# value of a piecewise-linear waveform at each of a rising list of times
proc sample_at {times values instants} {
    set index 0
    set last [expr {[llength $times] - 2}]
    set result {}
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "no sample at $t inside the run"
        }
        while {$index < $last && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# in-phase and quadrature parts of each frequency, with no constant term,
# least squares weighted by sample spacing
proc tone_fit {times values frequencies from to} {
    lassign [measure::window $times $values $from $to] inside kept weights
    set pi 3.14159265358979323846
    set size [expr {2 * [llength $frequencies]}]
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach t $inside v $kept w $weights {
        set basis {}
        foreach f $frequencies {
            set angle [expr {2.0 * $pi * $f * $t}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set wi [expr {$w * [lindex $basis $i]}]
            lset right $i [expr {[lindex $right $i] + $wi * $v}]
            for {set j 0} {$j < $size} {incr j} {
                lset gram $i $j [expr {[lindex $gram $i $j] + $wi * [lindex $basis $j]}]
            }
        }
    }
    set solution [measure::solve $gram $right]
    set result {}
    foreach f $frequencies {in_phase quadrature} $solution {
        dict set result $f [list $in_phase $quadrature]
    }
    return $result
}

set waves [load_run wakeup]
set time [measure::column $waves time]
set enable_at [measure::first_rise $time [measure::column $waves enable] [expr {$vdd / 2}] 0]
set lo_at [measure::first_rise $time [measure::column $waves lo_enable] [expr {$vdd / 2}] $enable_at]

# two read windows half a tone period apart, both after the poles settle from the lo release
set half [expr {0.5 / $fwanted}]
set late_from [expr {$wake_stop - $wake_read}]
set early_from [expr {$late_from - $half}]
set early_to [expr {$early_from + $wake_read}]
if {$early_from < $lo_at + $wake_hold} {
    error "the read starts [format %.3g [expr {($early_from - $lo_at) * 1e6}]] us after the lo release, less than $wake_hold s"
}

# bias and tia common mode against their level over the read, through a 50 ns
# running mean that takes out the 20 MHz blocker beat; the rf node is printed
# alone, because charge injection moves its running level off the held one
set last $enable_at
foreach node {vcmo lnta_gate cm_in_i cm_in_q cm_out_i cm_out_q rf} {
    set values [measure::column $waves $node]
    set final [measure::mean $time $values $early_from $wake_stop]
    lassign [measure::running_mean $time $values 50e-9 5e-9] centres means
    set settled [measure::settle_time $centres $means $final 0.01]
    measure::figure settle_${node}_us [expr {($settled - $enable_at) * 1e6}]
    if {$node ne "rf"} {
        set last [measure::largest [list $last $settled]]
    }
}

# each channel less itself half a period later: the offset and the 20 MHz beat
# (ten whole periods in half a tone period) cancel and the wanted tone doubles
set port [expr {$emf_wanted / 2}]
set frequencies [list $fwanted [expr {$foffset - $fwanted}] [expr {$foffset + $fwanted}]]
set instants [list $early_from]
foreach t $time {
    if {$t > $early_from && $t < $early_to} {
        lappend instants $t
    }
}
lappend instants $early_to
set later [lmap t $instants {expr {$t + $half}}]
foreach channel {out_i out_q} {
    set values [measure::column $waves $channel]
    set difference [lmap now [sample_at $time $values $instants] then [sample_at $time $values $later] {expr {$now - $then}}]
    set fit [tone_fit $instants $difference $frequencies $early_from $early_to]
    lappend gains [measure::db [expr {[measure::amplitude [dict get $fit $fwanted]] / (2 * $port)}]]
}

measure::figure settle_us [expr {($last - $enable_at) * 1e6}]
measure::figure lo_release_us [expr {($lo_at - $enable_at) * 1e6}]
measure::figure lo_margin_us [expr {($lo_at - $last) * 1e6}]
measure::figure gain_i_db [lindex $gains 0]
measure::figure gain_q_db [lindex $gains 1]
measure::figure gain_db [measure::smallest $gains]
measure::figure drain_peak_v [measure::peak $time [measure::column $waves drain] 0 $wake_stop]
