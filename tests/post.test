package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file dirname $here]
source [file join $here helpers.tcl]
source [file join $repository benches post conditions.tcl]
set conditions [bench_conditions]
dict with conditions {}
set pi 3.14159265358979323846

# conversion: I and Q gains, lo phase, offsets, 20 MHz gains, port impedance
# offset_gain is one 20 MHz gain for both channels, or a list {I Q}
proc conversion_folder {name gain_i gain_q lo_phase offset_gain port_ohms edges} {
    global pi flo foffset tlo conv_from conv_stop emf_wanted
    set folder [fresh_folder $name]
    lassign [list [lindex $offset_gain 0] [lindex $offset_gain end]] offset_i offset_q
    set port [expr {$emf_wanted / 2}]
    set times [bench_times $conv_stop $conv_from 1e-9 50e-12]
    foreach turn {0 180 90} edge $edges {
        set theta [expr {$turn * $pi / 180}]
        set rows {}
        foreach t $times {
            set i [expr {0.013 + $gain_i * $port * cos($theta + $lo_phase) + $offset_i * $port * cos(2 * $pi * $foffset * $t + $theta + 0.4)}]
            set q [expr {-0.021 + $gain_q * $port * sin($theta + $lo_phase) + $offset_q * $port * sin(2 * $pi * $foffset * $t + $theta + 0.4)}]
            # port voltage and current for a resistive port
            set emf [expr {$emf_wanted * sin(2 * $pi * $flo * $t + $theta)}]
            set current [expr {$emf / (50.0 + $port_ohms)}]
            set volts [expr {$current * $port_ohms}]
            lappend rows [list $t $i $q $volts $current [gate_wave $t $edge $flo 1.2] 0.0105 4.7e-3]
        }
        write_waves [file join $folder conversion_$turn.txt] {time out_i out_q port_v port_i gate0 supply_i lnta_i} $rows
    }
    return $folder
}

set edges [lrepeat 3 [expr {$tlo + 180e-12}]]

test conversion-1.1 {known gains, rejection and power} -body {
    lassign [run_post conversion [conversion_folder conversion_a 54.0 50.0 0.7 1.6 50.0 $edges]] status figures
    list $status [format %.2f [dict get $figures gain_i_db]] [format %.2f [dict get $figures gain_q_db]] \
        [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures rejection_db]] \
        [format %.2f [dict get $figures power_mw]] [expr {[dict get $figures s11_db] < -40}] \
        [format %.2f [dict get $figures lnta_ma]]
} -result [list ok 34.65 33.98 33.98 [format %.2f [expr {20 * log10(50.0 / 1.6)}]] 12.60 1 4.70]

test conversion-1.2 {a low Q channel is the gain, whatever the lo phase} -body {
    lassign [run_post conversion [conversion_folder conversion_b 54.3 29.9 0.05 1.0 50.0 $edges]] status figures
    format %.1f [dict get $figures gain_db]
} -result 29.5

test conversion-1.6 {a low I channel is the gain} -body {
    lassign [run_post conversion [conversion_folder conversion_f 29.9 54.3 1.2 1.0 50.0 $edges]] status figures
    list [format %.1f [dict get $figures gain_db]] [format %.1f [dict get $figures gain_i_db]]
} -result {29.5 29.5}

test conversion-1.7 {the worse rejection is printed, I or Q} -body {
    lassign [run_post conversion [conversion_folder conversion_g 54.0 54.0 0.7 {3.0 1.0} 50.0 $edges]] status i_worse
    lassign [run_post conversion [conversion_folder conversion_h 54.0 54.0 0.7 {1.0 3.0} 50.0 $edges]] status q_worse
    list [format %.2f [dict get $i_worse rejection_db]] [format %.2f [dict get $q_worse rejection_db]]
} -result [list [format %.2f [expr {20 * log10(54.0 / 3.0)}]] [format %.2f [expr {20 * log10(54.0 / 3.0)}]]]

test conversion-1.3 {a 20 ohm port fails the run} -body {
    lindex [run_post conversion [conversion_folder conversion_c 54.0 54.0 0.7 1.6 20.0 $edges]] 0
} -result error

test conversion-1.4 {runs whose divider started a quarter period apart fail} -body {
    set late [lreplace $edges 2 2 [expr {[lindex $edges 2] + 265e-12}]]
    lindex [run_post conversion [conversion_folder conversion_d 54.0 54.0 0.7 1.6 50.0 $late]] 0
} -result error

test conversion-1.5 {a missing run fails} -body {
    set folder [conversion_folder conversion_e 54.0 54.0 0.7 1.6 50.0 $edges]
    file delete [file join $folder conversion_90.txt]
    lindex [run_post conversion $folder] 0
} -result error

# blocker: one pair a level on the same timeline, the wanted tone settling
# through the 2 and 4 MHz poles from the lo release
proc two_pole_step {t} {
    global pi tlo
    if {$t < $tlo} {
        return 0.0
    }
    set first [expr {1.0 / (2 * $pi * 2e6)}]
    set second [expr {1.0 / (2 * $pi * 4e6)}]
    set age [expr {$t - $tlo}]
    expr {1.0 - ($first * exp(-$age / $first) - $second * exp(-$age / $second)) / ($first - $second)}
}

proc blocker_folder {name gains {swing 0.012}} {
    # one gain a level: none, -20 dBm
    global pi flo foffset tlo blk_stop emf_wanted
    set folder [fresh_folder $name]
    set port [expr {$emf_wanted / 2}]
    set times [bench_times $blk_stop 0.3e-6 1e-9 100e-12]
    foreach level {0 1} gain $gains {
        set beat [expr {$level == 0 ? 0.0 : 0.05}]
        set blocker [expr {$level == 0 ? 0.0 : $swing}]
        foreach turn {0 180} {
            set sign [expr {$turn == 0 ? 1.0 : -1.0}]
            set rows {}
            foreach t $times {
                set wanted [expr {$sign * $gain * $port * [two_pole_step $t]}]
                set offset [expr {0.01 + 0.004 * $level * (1 - exp(-$t / 150e-9))}]
                set i [expr {$offset + $wanted * cos(0.3) + $beat * sin(2 * $pi * $foffset * $t)}]
                set q [expr {0.02 + $wanted * sin(0.3) - $beat * sin(2 * $pi * $foffset * $t)}]
                set drain [expr {1.2 + $blocker * sin(2 * $pi * ($flo + $foffset) * $t)}]
                lappend rows [list $t $i $q $drain [gate_wave $t [expr {$tlo + 180e-12}] $flo 1.2]]
            }
            write_waves [file join $folder blocker_${level}_$turn.txt] {time out_i out_q drain gate0} $rows
        }
    }
    return $folder
}

test blocker-1.1 {compression at each level and the drain swing} -body {
    lassign [run_post blocker [blocker_folder blocker_a {54.0 50.0}]] status figures
    list $status [near [dict get $figures compression_db] [expr {20 * log10(54.0 / 50.0)}] 0.01] \
        [format %.1f [dict get $figures drain_swing_mv]]
} -result {ok 1 12.0}

test blocker-1.2 {gain expansion prints as negative compression} -body {
    lassign [run_post blocker [blocker_folder blocker_b {50.0 54.0}]] status figures
    expr {[dict get $figures compression_db] < 0}
} -result 1

test blocker-1.3 {a blocker that never reached the drain fails the run} -body {
    lindex [run_post blocker [blocker_folder blocker_c {54.0 50.0} 0.0]] 0
} -result error

test blocker-1.4 {a blocker far below a millivolt at the drain fails the run} -body {
    lindex [run_post blocker [blocker_folder blocker_d {54.0 50.0} 6e-17]] 0
} -result error

test blocker-1.5 {two-pole settling: gain within 0.05 dB of its final value, 1 and 2 dB read within 0.05 dB} -body {
    set one [expr {54.0 * pow(10, -1.0 / 20)}]
    set two [expr {54.0 * pow(10, -2.0 / 20)}]
    lassign [run_post blocker [blocker_folder blocker_e [list 54.0 $one]]] status first
    lassign [run_post blocker [blocker_folder blocker_g [list 54.0 $two]]] status second
    list $status [near [dict get $first gain_db] [expr {20 * log10(54.0)}] 0.05] \
        [near [dict get $first compression_db] 1.0 0.05] \
        [near [dict get $second compression_db] 2.0 0.05]
} -result {ok 1 1 1}

test blocker-1.6 {a missing run fails} -body {
    set folder [blocker_folder blocker_f {54.0 50.0}]
    file delete [file join $folder blocker_1_180.txt]
    lindex [run_post blocker $folder] 0
} -result error

# supply ripple: the worse channel against the tone that reached the pin
proc supply_folder {name ripple_i ripple_q} {
    global pi fsupply sup_from sup_stop ripple
    set folder [fresh_folder $name]
    set rows {}
    foreach t [bench_times $sup_stop $sup_from 2e-9 1e-9] {
        set tone [expr {$ripple * sin(2 * $pi * $fsupply * $t)}]
        lappend rows [list $t [expr {0.003 + $ripple_i * $tone}] [expr {$ripple_q * cos(2 * $pi * $fsupply * $t) * $ripple}] [expr {1.2 + $tone}]]
    }
    write_waves [file join $folder supply.txt] {time out_i out_q supply} $rows
    return $folder
}

test supply-1.1 {worse channel, in both orders} -body {
    lassign [run_post supply [supply_folder supply_a 0.01 0.02]] status first
    lassign [run_post supply [supply_folder supply_b 0.02 0.01]] status second
    list [format %.2f [dict get $first ripple_db]] [format %.2f [dict get $second ripple_db]]
} -result [list [format %.2f [expr {20 * log10(0.02)}]] [format %.2f [expr {20 * log10(0.02)}]]]

# powerdown currents
test powerdown-1.1 {mean currents in microamps} -body {
    global pd_stop fref pi
    set folder [fresh_folder powerdown_a]
    set rows {}
    # a refclk-rate ripple averages out over the two-period window
    foreach t [bench_times $pd_stop 0 0.2e-9 0.2e-9] {
        set clock [expr {fmod($t * $fref, 1.0) < 0.5 ? 0.0 : 1.2}]
        lappend rows [list $t 4.2e-6 0.1e-6 0.3e-6 [expr {1.5e-6 + 0.5e-6 * sin(2 * $pi * $fref * $t)}] 0.2e-6 0.6e-6 $clock]
    }
    write_waves [file join $folder powerdown.txt] {time total bias lnta lo_core tias logic clock} $rows
    lassign [run_post powerdown $folder] status figures
    list $status [format %.2f [dict get $figures idd_ua]] [format %.2f [dict get $figures idd_lo_core_ua]]
} -result {ok 4.20 1.50}

test powerdown-1.2 {a garbled current fails} -body {
    set folder [fresh_folder powerdown_b]
    write_waves [file join $folder powerdown.txt] {time total bias lnta lo_core tias} {{0 1 1 1 1 1} {1e-7 1 1 1 1 1}}
    set channel [open [file join $folder powerdown.txt] a]
    puts $channel " 2e-7 1 1 nan 1 1"
    close $channel
    lindex [run_post powerdown $folder] 0
} -result error

# wakeup: exponential settling from en, a late bump on one node, the lo release, the 1 MHz gains
proc wakeup_folder {name tau bump_at gain_i gain_q} {
    global pi fwanted foffset wake_en wake_stop emf_wanted
    set folder [fresh_folder $name]
    set port [expr {$emf_wanted / 2}]
    set lo_at 2.08e-6
    set rows {}
    foreach t [bench_times $wake_stop 0 2e-9 2e-9] {
        set rise [expr {$t < $wake_en ? 0.0 : 1 - exp(-($t - $wake_en) / $tau)}]
        set bump [expr {$t > $bump_at && $t < $bump_at + 100e-9 ? 1.05 : 1.0}]
        set i [expr {$t < $lo_at ? 0.0 : $gain_i * $port * cos(2 * $pi * $fwanted * $t) + 0.01 * sin(2 * $pi * $foffset * $t)}]
        set q [expr {$t < $lo_at ? 0.0 : $gain_q * $port * sin(2 * $pi * $fwanted * $t)}]
        set rf [expr {0.2 * $rise + 0.03 * sin(2 * $pi * 100e6 * $t)}]
        set drain [expr {$t < 1e-6 ? 1.2 + 0.3 * sin(2 * $pi * 962.5e6 * $t) : 1.2}]
        lappend rows [list $t $i $q [expr {0.6 * $rise}] [expr {0.6 * $rise}] [expr {0.2 * $rise * $bump}] [expr {0.2 * $rise}] \
            $rf [expr {0.6 * $rise}] [expr {0.55 * $rise}] $drain [expr {$t < $wake_en ? 0.0 : 1.2}] [expr {$t < $lo_at ? 0.0 : 1.2}]]
    }
    write_waves [file join $folder wakeup.txt] {time out_i out_q cm_out_i cm_out_q cm_in_i cm_in_q rf vcmo lnta_gate drain enable lo_enable} $rows
    return $folder
}

test wakeup-1.1 {settling from a known time constant, margin to the lo release, gains} -body {
    global wake_en
    lassign [run_post wakeup [wakeup_folder wakeup_a 100e-9 10.0 54.0 45.0]] status figures
    set expected [expr {100e-3 * log(100.0)}]
    list $status [near [dict get $figures settle_us] $expected 0.01] \
        [near [dict get $figures lo_margin_us] [expr {(2.08e-6 - $wake_en) * 1e6 - $expected}] 0.01] \
        [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures drain_peak_v]]
} -result [list ok 1 1 [format %.2f [expr {20 * log10(45.0)}]] 1.50]

test wakeup-1.2 {a bump after the lo release makes the margin negative} -body {
    lassign [run_post wakeup [wakeup_folder wakeup_b 100e-9 2.5e-6 54.0 54.0]] status figures
    expr {[dict get $figures lo_margin_us] < 0}
} -result 1

# stability: each loop written as its two injection runs
proc write_injection {folder name dc first second} {
    lassign [two_pole_loop $dc $first $second] frequencies reals imaginaries
    set loop [lmap r $reals i $imaginaries {list $r $i}]
    lassign [injected_loop $loop [break_ratios $frequencies] 2.0] vr vi ir ii
    foreach run {voltage current} returned [list $vr $ir] injected [list $vi $ii] {
        set channel [open [file join $folder ${name}_$run.txt] w]
        puts $channel " frequency returned returned injected injected"
        foreach f $frequencies r $returned i $injected {
            puts $channel " $f [lindex $r 0] [lindex $r 1] [lindex $i 0] [lindex $i 1]"
        }
        close $channel
    }
}

proc stability_folder {name loops} {
    set folder [fresh_folder $name]
    foreach {loop dc first second} $loops {
        write_injection $folder $loop $dc $first $second
    }
    return $folder
}

test stability-1.1 {the worse margin of each kind, in both orders} -body {
    set folder [stability_folder stability_a {dm_i 1000 1e3 1e6 dm_q 1000 1e3 3e6 cm_i 300 1e4 3e6 cm_q 300 1e4 1e6}]
    lassign [run_post stability $folder] status first
    set folder [stability_folder stability_c {dm_i 1000 1e3 3e6 dm_q 1000 1e3 1e6 cm_i 300 1e4 1e6 cm_q 300 1e4 3e6}]
    lassign [run_post stability $folder] status second
    list [near [dict get $first dm_phase_margin_deg] [two_pole_margin 1000 1e3 1e6] 0.5] \
        [near [dict get $first cm_phase_margin_deg] [two_pole_margin 300 1e4 1e6] 0.5] \
        [near [dict get $second dm_phase_margin_deg] [two_pole_margin 1000 1e3 1e6] 0.5] \
        [near [dict get $second cm_phase_margin_deg] [two_pole_margin 300 1e4 1e6] 0.5]
} -result {1 1 1 1}

test stability-1.2 {a missing loop fails} -body {
    set folder [stability_folder stability_b {dm_i 1000 1e3 1e6 dm_q 1000 1e3 3e6 cm_i 300 1e4 3e6}]
    lindex [run_post stability $folder] 0
} -result error

cleanupTests
