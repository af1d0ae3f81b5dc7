source [file join [file dirname [file normalize [info script]]] lo_core.tcl]

set period [expr {1.0 / $flo}]

set threshold [switch_threshold]

set waves [load_run phases]
set time [measure::column $waves time]
set references [edges::crossings $time [measure::column $waves reference] $half rise]

foreach phase $phases {
    set gate [measure::column $waves g$phase]
    lappend pulses [edges::pulses $time $gate $half]
    lappend running [edges::pulses $time $gate $threshold]
    lappend above [edges::within [edges::intervals $time $gate $threshold] $width_from [lindex $time end]]
}
set before [edges::turns $pulses $width_from $width_to $period]
set after [edges::turns $pulses $step_from $step_to $period]
set conducting [edges::turns $running $width_from $width_to $period]
foreach phase $phases first $before second $after third $conducting {
    set width($phase) [edges::mean_width $first]
    set width_step($phase) [expr {([edges::mean_width $second] - $width($phase)) / $step_size}]
    set delay_step($phase) [expr {([edges::mean_delay [edges::rises $second] $references] - [edges::mean_delay [edges::rises $first] $references]) / $step_size}]
    lappend rises [edges::rises $first]
    set conduction($phase) [edges::mean_width $third]
}

foreach phase $phases {
    measure::figure width${phase}_ps [expr {$width($phase) * 1e12}]
}
measure::figure width_spread_ps [expr {[edges::spread [lmap phase $phases {set width($phase)}]] * 1e12}]
measure::figure edge_error_ps [expr {[edges::spacing_error $rises [expr {$period / 4}]] * 1e12}]
measure::figure switch_threshold_v $threshold
foreach phase $phases {
    measure::figure conduction${phase}_ps [expr {$conduction($phase) * 1e12}]
}

set overlap 0.0
for {set p 0} {$p < 4} {incr p} {
    for {set q [expr {$p + 1}]} {$q < 4} {incr q} {
        set overlap [expr {max($overlap, [edges::overlap [lindex $above $p] [lindex $above $q]])}]
    }
}
measure::figure overlap_ps [expr {$overlap * 1e12}]

# lo_core's own supply over whole lo periods before the step
set periods [expr {int(($width_to - $width_from) / $period)}]
set power [lmap v [measure::column $waves supply_v] i [measure::column $waves supply_i] {expr {-$v * $i}}]
measure::figure power_mw [expr {[measure::mean $time $power $width_from [expr {$width_from + $periods * $period}]] * 1e3}]

# response to the step on lo_core's supply, per volt; the edges against the 2xlo input
foreach phase $phases {
    measure::figure width${phase}_supply_ps_per_v [expr {$width_step($phase) * 1e12}]
}
foreach phase $phases {
    measure::figure edge${phase}_supply_ps_per_v [expr {$delay_step($phase) * 1e12}]
}
measure::figure width_supply_ps_per_v [expr {[edges::spread [lmap phase $phases {set width_step($phase)}]] * 1e12}]
measure::figure edge_supply_ps_per_v [expr {[edges::spread [lmap phase $phases {set delay_step($phase)}]] * 1e12}]
