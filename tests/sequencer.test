package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file dirname $here]
source [file join $here helpers.tcl]
source [file join $repository benches post conditions.tcl]
set conditions [bench_conditions]
dict with conditions {}
set pi 3.14159265358979323846

# power-down: leakage plus a charge at each rising refclk edge
proc powerdown_folder {name logic_leak logic_edge_ua {start_high 0}} {
    global pd_stop fref pi
    set folder [fresh_folder $name]
    set period [expr {1.0 / $fref}]
    set charge [expr {$logic_edge_ua * 1e-6 * $period}]
    set rows {}
    foreach t [bench_times $pd_stop 0 50e-12 50e-12] {
        set phase [expr {fmod($t, $period)}]
        set clock [expr {$phase < 200e-12 ? 1.2 * $phase / 200e-12 : $phase < 0.5 * $period ? 1.2 : $phase < 0.5 * $period + 200e-12 ? 1.2 * (1 - ($phase - 0.5 * $period) / 200e-12) : 0.0}]
        if {$start_high} {
            set clock [expr {1.2 - $clock}]
        }
        # a triangle of 1 ns from the edge's midpoint
        set age [expr {$phase - 100e-12}]
        set spike [expr {$age > 0 && $age < 1e-9 ? 2 * $charge / 1e-9 * (1 - abs($age - 0.5e-9) / 0.5e-9) : 0.0}]
        set logic [expr {$logic_leak + $spike}]
        lappend rows [list $t [expr {1.3e-6 + $logic}] 0.1e-6 0.3e-6 0.5e-6 0.2e-6 $logic $clock]
    }
    write_waves [file join $folder powerdown.txt] {time total bias lnta lo_core tias logic clock} $rows
    return $folder
}

test sequencer-powerdown-1.1 {logic current over whole refclk periods} -body {
    lassign [run_post powerdown [powerdown_folder powerdown_logic 0.25e-6 1.5]] status figures
    list $status [near [dict get $figures idd_logic_ua] 1.75 0.005] [near [dict get $figures idd_ua] 3.05 0.005] \
        [format %.2f [dict get $figures idd_lo_core_ua]]
} -result {ok 1 1 0.50}

test sequencer-powerdown-1.2 {a refclk that starts high fails} -body {
    lindex [run_post powerdown [powerdown_folder powerdown_high 0.25e-6 1.5 1]] 0
} -result error

test sequencer-powerdown-1.3 {a run without the logic's supply fails} -body {
    set folder [fresh_folder powerdown_no_logic]
    write_waves [file join $folder powerdown.txt] {time total bias lnta lo_core tias clock} \
        [lmap t [bench_times $pd_stop 0 1e-9 1e-9] {list $t 1e-6 1e-7 1e-7 1e-7 1e-7 0.0}]
    lindex [run_post powerdown $folder] 0
} -result error

# wake-up: each node settles from en with its own time constant, the rf node
# steps by 3% for 100 ns at the lo release, the tone and beat start there
set wake_lo 2.08e-6
set wake_taus {vcmo 80e-9 lnta_gate 200e-9 cm_in_i 150e-9 cm_in_q 300e-9 cm_out_i 100e-9 cm_out_q 120e-9 rf 150e-9}
set wake_levels {vcmo 0.6 lnta_gate 0.55 cm_in_i 0.2 cm_in_q 0.2 cm_out_i 0.6 cm_out_q 0.6 rf 0.2}
set wake_columns {time out_i out_q cm_out_i cm_out_q cm_in_i cm_in_q rf vcmo lnta_gate drain enable lo_enable}

proc wakeup_rows {gain_i gain_q} {
    global pi fwanted foffset wake_en wake_stop emf_wanted wake_lo wake_taus wake_levels
    set port [expr {$emf_wanted / 2}]
    set rows {}
    foreach t [bench_times $wake_stop 0 2e-9 1e-9] {
        set row [list $t]
        set running [expr {$t >= $wake_lo}]
        set age [expr {$t - $wake_lo}]
        set beat [expr {$running ? 0.04 * sin(2 * $pi * $foffset * $t + 0.2) : 0.0}]
        lappend row [expr {$running ? 0.012 + $gain_i * $port * cos(2 * $pi * $fwanted * $t + 0.9) + $beat : 0.0}]
        lappend row [expr {$running ? -0.007 - $gain_q * $port * sin(2 * $pi * $fwanted * $t + 0.9) - $beat : 0.0}]
        foreach node {cm_out_i cm_out_q cm_in_i cm_in_q rf vcmo lnta_gate} {
            set rise [expr {$t < $wake_en ? 0.0 : 1 - exp(-($t - $wake_en) / [dict get $wake_taus $node])}]
            set value [expr {[dict get $wake_levels $node] * $rise}]
            if {$node eq "rf"} {
                set value [expr {$value * ($age > 0 && $age < 100e-9 ? 0.97 : 1.0) + 0.03 * sin(2 * $pi * $foffset * $t)}]
            }
            lappend row $value
        }
        lappend row [expr {$t < 1e-6 ? 1.2 + 0.25 * sin(2 * $pi * 962.5e6 * $t) : 1.2}]
        lappend row [expr {$t < $wake_en ? 0.0 : 1.2}] [expr {$running ? 1.2 : 0.0}]
        lappend rows $row
    }
    return $rows
}

proc wakeup_folder {name gain_i gain_q {columns {}}} {
    global wake_columns
    set folder [fresh_folder $name]
    set rows [wakeup_rows $gain_i $gain_q]
    if {$columns ne {}} {
        set keep [lmap column $columns {lsearch $wake_columns $column}]
        set rows [lmap row $rows {lmap index $keep {lindex $row $index}}]
    } else {
        set columns $wake_columns
    }
    write_waves [file join $folder wakeup.txt] $columns $rows
    return $folder
}

test sequencer-wakeup-1.1 {settling follows the slowest bias or common-mode node, not the rf node} -body {
    global wake_en wake_lo
    lassign [run_post wakeup [wakeup_folder wakeup_settle 54.0 45.0]] status figures
    set slowest [expr {0.3 * log(100.0)}]
    list $status [near [dict get $figures settle_us] $slowest 0.01] \
        [near [dict get $figures settle_cm_in_q_us] $slowest 0.01] \
        [near [dict get $figures settle_vcmo_us] [expr {0.08 * log(100.0)}] 0.01] \
        [expr {[dict get $figures settle_rf_us] > ($wake_lo - $wake_en) * 1e6}] \
        [near [dict get $figures lo_release_us] [expr {($wake_lo - $wake_en) * 1e6}] 0.002] \
        [near [dict get $figures lo_margin_us] [expr {($wake_lo - $wake_en) * 1e6 - $slowest}] 0.01] \
        [format %.2f [dict get $figures drain_peak_v]]
} -result {ok 1 1 1 1 1 1 1.45}

test sequencer-wakeup-1.2 {a weaker I channel is the gain} -body {
    lassign [run_post wakeup [wakeup_folder wakeup_i_low 45.0 54.0]] status figures
    list $status [format %.2f [dict get $figures gain_i_db]] [format %.2f [dict get $figures gain_q_db]] \
        [format %.2f [dict get $figures gain_db]]
} -result [list ok [format %.2f [expr {20 * log10(45.0)}]] [format %.2f [expr {20 * log10(54.0)}]] [format %.2f [expr {20 * log10(45.0)}]]]

test sequencer-wakeup-1.3 {a weaker Q channel is the gain} -body {
    lassign [run_post wakeup [wakeup_folder wakeup_q_low 54.0 45.0]] status figures
    list $status [format %.2f [dict get $figures gain_i_db]] [format %.2f [dict get $figures gain_q_db]] \
        [format %.2f [dict get $figures gain_db]]
} -result [list ok [format %.2f [expr {20 * log10(54.0)}]] [format %.2f [expr {20 * log10(45.0)}]] [format %.2f [expr {20 * log10(45.0)}]]]

test sequencer-wakeup-1.4 {a run without the tia input common mode fails} -body {
    set columns [lsearch -all -inline -not $wake_columns cm_in_q]
    lindex [run_post wakeup [wakeup_folder wakeup_missing 54.0 54.0 $columns]] 0
} -result error

# netlist writer: kit pin order and supplies, and a pin the kit cell lacks
proc write_spice {blif} {
    global repository
    set folder [fresh_folder writer]
    set output [file join $folder kislo_seq.spice]
    if {[catch {exec tclsh [file join $repository tools seq_spice.tcl] [file join $repository tests cases $blif] $output 2>@1} message]} {
        return [list error $message]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    return [list ok [lsearch -all -inline -regexp [split $text \n] {^(x|\.subckt)}]]
}

test sequencer-writer-1.1 {instances in the kit's pin order with the supplies added} -body {
    write_spice sequencer_small.blif
} -result {ok {{.subckt kislo_seq refclk en bias_en tia_en lo_en ready vdd vss} {x1 bias_en refclk sync_0 en vdd vss sg13g2_dfrbpq_1} {x2 sync_0 refclk n7 en vdd vss sg13g2_dfrbpq_1} {x3 n7 vdd vss sg13g2_tiehi} {xready_buffer ready lo_en vdd vss sg13g2_buf_1} {x5 tia_en bias_en vdd vss sg13g2_buf_1} {x6 lo_en bias_en vdd vss sg13g2_buf_1}}}

test sequencer-writer-1.2 {a pin that the kit cell does not have fails} -body {
    lindex [write_spice sequencer_bad_pin.blif] 0
} -result error

cleanupTests
