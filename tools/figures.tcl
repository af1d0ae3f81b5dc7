# Prints the figures that the benches print beside their rows, one line a bench
# and figure, one column a corner, from the logs of sign-off runs (each FOLDER
# is a spec folder holding BENCH/CORNER/run.log and post.log).

set names {
    conversion {gain_i_db gain_q_db s11_db power_mw lnta_ma}
    blocker {gain_db drain_swing_mv}
    powerdown {idd_bias_ua idd_lnta_ua idd_lo_core_ua idd_tias_ua idd_logic_ua}
    wakeup {settle_vcmo_us settle_lnta_gate_us settle_cm_in_i_us settle_cm_in_q_us settle_cm_out_i_us settle_cm_out_q_us settle_rf_us lo_release_us drain_peak_v gain_i_db gain_q_db}
    noise {nf_lnta_db tia_noise_pa}
    baseband {transimpedance_kohm}
}
set corners {typ slow_cold slow_hot fast_hot}
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tools/figures.tcl SPEC_FOLDER ..."
    exit 2
}

array set found {}
foreach folder $argv {
    foreach {bench figures} $names {
        foreach run [glob -nocomplain -directory [file join $folder $bench] -type d *] {
            set corner [lindex [split [file tail $run] _] 0]
            if {$corner eq "slow" || $corner eq "fast"} {
                set corner [join [lrange [split [file tail $run] _] 0 1] _]
            }
            foreach log [list [file join $run run.log] [file join $run post.log]] {
                if {![file readable $log]} {
                    continue
                }
                set channel [open $log r]
                foreach line [split [read $channel] \n] {
                    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
                        set found($bench,$name,$corner) $value
                    }
                }
                close $channel
            }
        }
    }
}

puts "| bench | figure | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach {bench figures} $names {
    foreach name $figures {
        set cells {}
        foreach corner $corners {
            lappend cells [expr {[info exists found($bench,$name,$corner)] ? [format %.4g $found($bench,$name,$corner)] : "-"}]
        }
        puts "| $bench | $name | [join $cells { | }] |"
    }
}
