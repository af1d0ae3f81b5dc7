package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file dirname $here]
source [file join $here helpers.tcl]

# 50 ohm at 290 K, as a noise voltage density
set source [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
set pi 3.14159265358979323846

# a run folder with the lnta's input noise, its gain into 110 ohm, and the tia's input noise
proc noise_folder {name lnta_in gain tia_in} {
    set folder [fresh_folder $name]
    write_waves [file join $folder lnta_noise.txt] {frequency onoise_spectrum inoise_spectrum} \
        [list [list 942.5e6 [expr {$gain * $lnta_in}] $lnta_in]]
    write_waves [file join $folder lnta_gain.txt] {frequency gain} [list [list 942.5e6 $gain]]
    write_waves [file join $folder tia_noise.txt] {frequency onoise_spectrum inoise_spectrum} \
        [list [list 1e6 [expr {2e3 * $tia_in}] $tia_in]]
    return $folder
}

# tia noise current that equals the source's own noise current through a gain of 5.5 (50 mS into 110 ohm),
# carried to one baseband node by sqrt(2)/(2 pi) and counted once for each folded sideband
proc tia_equal_to_source {} {
    global source pi
    expr {sqrt(2) * (sqrt(2) / (2 * $pi)) * 0.05 * $source}
}

test noise-2.1 {a noiseless lnta and tia read F = 1} -body {
    lassign [run_post noise [noise_folder noise_quiet 0.0 5.5 0.0]] status figures
    list $status [dict get $figures nf_lnta_db] [dict get $figures nf_db] [dict get $figures tia_noise_pa]
} -result {ok 0 0 0}

test noise-2.2 {lnta input noise equal to the 290 K source doubles F} -body {
    lassign [run_post noise [noise_folder noise_lnta $source 5.5 0.0]] status figures
    list $status [format %.3f [dict get $figures nf_lnta_db]] [format %.3f [dict get $figures nf_db]]
} -result {ok 3.010 3.010}

test noise-2.3 {tia noise equal to the source's adds one to F} -body {
    lassign [run_post noise [noise_folder noise_tia 0.0 5.5 [tia_equal_to_source]]] status figures
    list $status [format %.3f [dict get $figures nf_lnta_db]] [format %.3f [dict get $figures nf_db]] \
        [format %.3f [dict get $figures tia_noise_pa]]
} -result [list ok 0.000 3.010 [format %.3f [expr {[tia_equal_to_source] * 1e12}]]]

test noise-2.4 {both together, and twice the gain quarters the tia part} -body {
    lassign [run_post noise [noise_folder noise_both $source 5.5 [tia_equal_to_source]]] status both
    lassign [run_post noise [noise_folder noise_gain $source 11.0 [tia_equal_to_source]]] status gain
    list [format %.3f [dict get $both nf_db]] [format %.3f [dict get $gain nf_db]]
} -result [list 4.771 [format %.3f [expr {10 * log10(2.25)}]]]

test noise-2.5 {a missing gain file fails} -body {
    set folder [noise_folder noise_no_gain $source 5.5 0.0]
    file delete [file join $folder lnta_gain.txt]
    lindex [run_post noise $folder] 0
} -result error

test noise-2.6 {a zero gain fails} -body {
    lindex [run_post noise [noise_folder noise_zero_gain $source 0.0 0.0]] 0
} -result error

test noise-2.7 {a garbled noise file fails} -body {
    set folder [noise_folder noise_garbled $source 5.5 0.0]
    file copy -force [file join $here cases waves_garbled.txt] [file join $folder lnta_noise.txt]
    lindex [run_post noise $folder] 0
} -result error

test noise-2.8 {a nan in the tia run fails} -body {
    set folder [noise_folder noise_nan $source 5.5 0.0]
    set channel [open [file join $folder tia_noise.txt] w]
    puts $channel " frequency onoise_spectrum inoise_spectrum"
    puts $channel " 1e6 nan nan"
    close $channel
    lindex [run_post noise $folder] 0
} -result error

cleanupTests
