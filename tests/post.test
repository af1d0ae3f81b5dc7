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
proc conversion_folder {name gain_i gain_q lo_phase offset_gain port_ohms edges} {
    global pi flo foffset tlo conv_from conv_stop emf_wanted
    set folder [fresh_folder $name]
    set port [expr {$emf_wanted / 2}]
    set times [bench_times $conv_stop $conv_from 1e-9 50e-12]
    foreach turn {0 180 90} edge $edges {
        set theta [expr {$turn * $pi / 180}]
        set rows {}
        foreach t $times {
            set i [expr {0.013 + $gain_i * $port * cos($theta + $lo_phase) + $offset_gain * $port * cos(2 * $pi * $foffset * $t + $theta + 0.4)}]
            set q [expr {-0.021 + $gain_q * $port * sin($theta + $lo_phase) + $offset_gain * $port * sin(2 * $pi * $foffset * $t + $theta + 0.4)}]
            # port voltage and current for a resistive port
            set emf [expr {$emf_wanted * sin(2 * $pi * $flo * $t + $theta)}]
            set current [expr {$emf / (50.0 + $port_ohms)}]
            set volts [expr {$current * $port_ohms}]
            lappend rows [list $t $i $q $volts $current [gate_wave $t $edge $flo 1.2] 0.0105]
        }
        write_waves [file join $folder conversion_$turn.txt] {time out_i out_q port_v port_i gate0 supply_i} $rows
    }
    return $folder
}

set edges [lrepeat 3 [expr {$tlo + 180e-12}]]

test conversion-1.1 {known gains, rejection and power} -body {
    lassign [run_post conversion [conversion_folder conversion_a 54.0 50.0 0.7 1.6 50.0 $edges]] status figures
    list $status [format %.2f [dict get $figures gain_i_db]] [format %.2f [dict get $figures gain_q_db]] \
        [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures rejection_db]] \
        [format %.2f [dict get $figures power_mw]] [expr {[dict get $figures s11_db] < -40}]
} -result [list ok 34.65 33.98 33.98 [format %.2f [expr {20 * log10(50.0 / 1.6)}]] 12.60 1]

test conversion-1.2 {a low Q channel is the gain, whatever the lo phase} -body {
    lassign [run_post conversion [conversion_folder conversion_b 54.3 29.9 0.05 1.0 50.0 $edges]] status figures
    format %.1f [dict get $figures gain_db]
} -result 29.5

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

# blocker: gain steps down under each blocker level
proc blocker_folder {name gains} {
    global pi flo foffset tlo blk_on20 blk_on17 blk_stop emf_wanted
    set folder [fresh_folder $name]
    set port [expr {$emf_wanted / 2}]
    set times [bench_times $blk_stop 0.3e-6 1e-9 100e-12]
    foreach turn {0 180} {
        set sign [expr {$turn == 0 ? 1.0 : -1.0}]
        set rows {}
        foreach t $times {
            set gain [expr {$t < $blk_on20 ? [lindex $gains 0] : $t < $blk_on17 ? [lindex $gains 1] : [lindex $gains 2]}]
            set beat [expr {$t < $blk_on20 ? 0.0 : 0.05 * sin(2 * $pi * $foffset * $t)}]
            set i [expr {0.01 + $sign * $gain * $port * cos(0.3) + $beat}]
            set q [expr {0.02 + $sign * $gain * $port * sin(0.3) - $beat}]
            set drain [expr {1.2 + ($t < $blk_on20 ? 0.0 : 0.012) * sin(2 * $pi * ($flo + $foffset) * $t)}]
            lappend rows [list $t $i $q $drain [gate_wave $t [expr {$tlo + 180e-12}] $flo 1.2]]
        }
        write_waves [file join $folder blocker_$turn.txt] {time out_i out_q drain gate0} $rows
    }
    return $folder
}

test blocker-1.1 {compression at each level and the drain swing} -body {
    lassign [run_post blocker [blocker_folder blocker_a {54.0 50.0 40.0}]] status figures
    list $status [near [dict get $figures compression_db] [expr {20 * log10(54.0 / 50.0)}] 0.01] \
        [near [dict get $figures compression_17dbm_db] [expr {20 * log10(54.0 / 40.0)}] 0.01] \
        [format %.1f [dict get $figures drain_swing_mv]]
} -result {ok 1 1 12.0}

test blocker-1.3 {a blocker that never reached the drain fails the run} -body {
    global flo foffset blk_on20 blk_stop tlo emf_wanted pi
    set folder [blocker_folder blocker_c {54.0 50.0 40.0}]
    foreach turn {0 180} {
        set path [file join $folder blocker_$turn.txt]
        set rows {}
        set channel [open $path r]
        gets $channel
        while {[gets $channel line] >= 0} {
            set row [regexp -all -inline {\S+} $line]
            lappend rows [lreplace $row 3 3 1.2]
        }
        close $channel
        write_waves $path {time out_i out_q drain gate0} $rows
    }
    lindex [run_post blocker $folder] 0
} -result error

test blocker-1.2 {gain expansion prints as negative compression} -body {
    lassign [run_post blocker [blocker_folder blocker_b {50.0 54.0 50.0}]] status figures
    expr {[dict get $figures compression_db] < 0}
} -result 1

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
        lappend rows [list $t 4.2e-6 0.1e-6 0.3e-6 [expr {1.5e-6 + 0.5e-6 * sin(2 * $pi * $fref * $t)}] 0.2e-6]
    }
    write_waves [file join $folder powerdown.txt] {time total bias lnta lo_core tias} $rows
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
    set lo_at 2.2e-6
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
        [near [dict get $figures lo_margin_us] [expr {(2.2e-6 - $wake_en) * 1e6 - $expected}] 0.01] \
        [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures drain_peak_v]]
} -result [list ok 1 1 [format %.2f [expr {20 * log10(45.0)}]] 1.50]

test wakeup-1.2 {a bump after the lo release makes the margin negative} -body {
    lassign [run_post wakeup [wakeup_folder wakeup_b 100e-9 2.5e-6 54.0 54.0]] status figures
    expr {[dict get $figures lo_margin_us] < 0}
} -result 1

# stability
test stability-1.1 {margins of two known loops} -body {
    set folder [fresh_folder stability_a]
    foreach {file dc first second} {dm_loop 1000 1e3 1e6 cm_loop 300 1e4 3e6} {
        lassign [two_pole_loop $dc $first $second] frequencies reals imaginaries
        set channel [open [file join $folder $file.txt] w]
        foreach f $frequencies r $reals i $imaginaries { puts $channel " $f $r $i" }
        close $channel
    }
    lassign [run_post stability $folder] status figures
    list $status [near [dict get $figures dm_phase_margin_deg] [two_pole_margin 1000 1e3 1e6] 0.5] \
        [near [dict get $figures cm_phase_margin_deg] [two_pole_margin 300 1e4 3e6] 0.5]
} -result {ok 1 1}

test stability-1.2 {a missing loop fails} -body {
    set folder [fresh_folder stability_b]
    lindex [run_post stability $folder] 0
} -result error

# noise: a noiseless tia leaves the lnta figure
test noise-1.1 {lnta figure alone, and with tia noise} -body {
    set folder [fresh_folder noise_a]
    set source [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    # F = 2 at the lnta; output noise for a transfer of 5 V/V
    write_waves [file join $folder lnta_noise.txt] {frequency onoise_spectrum inoise_spectrum} [list [list 942.5e6 [expr {5 * sqrt(2) * $source}] [expr {sqrt(2) * $source}]]]
    write_waves [file join $folder tia_noise.txt] {frequency onoise_spectrum inoise_spectrum} {{1e6 1e-9 0.0}}
    lassign [run_post noise $folder] status quiet
    write_waves [file join $folder tia_noise.txt] {frequency onoise_spectrum inoise_spectrum} {{1e6 1e-9 10e-12}}
    lassign [run_post noise $folder] status noisy
    list [format %.2f [dict get $quiet nf_db]] [format %.2f [dict get $noisy nf_db]]
} -result [list 3.01 [format %.2f [expr {10 * log10(2 + 1e-22 / (2 * pow(sqrt(2) / (2 * 3.14159265358979), 2) * 4 * 1.380649e-23 * 290 * 50 * pow(5.0 / 110, 2)))}]]]

cleanupTests
