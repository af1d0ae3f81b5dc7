source [file join [file dirname [file normalize [info script]]] common.tcl]

set boltzmann 1.380649e-23
set reference 290.0
set source 50.0
set load 110.0
# a 25% mixer puts sqrt(2)/(2 pi) of the rf current amplitude into each
# baseband node of a pair, which is the floating current that the tia sees
set mixer [expr {sqrt(2.0) / (2.0 * 3.14159265358979)}]

# the deck's source is noiseless, so its 290 K noise is added here
set source_noise [expr {4.0 * $boltzmann * $reference * $source}]

set lnta [load_run lnta_noise]
set in [lindex [measure::column $lnta inoise_spectrum] 0]
set lnta_factor [expr {1.0 + $in * $in / $source_noise}]

# source noise as current into the mixer, against the tia's input noise current
set gain [lindex [measure::column [load_run lnta_gain] gain] 0]
if {!($gain > 0)} {
    error "lnta gain is $gain"
}
set source_current [expr {$source_noise * pow($gain / $load, 2)}]
set tia [load_run tia_noise]
set tia_current [lindex [measure::column $tia inoise_spectrum] 0]

# both rf sidebands fold onto one baseband frequency (double-sideband figure)
set factor [expr {$lnta_factor + $tia_current * $tia_current / (2.0 * $mixer * $mixer * $source_current)}]

measure::figure nf_lnta_db [expr {10.0 * log10($lnta_factor)}]
measure::figure tia_noise_pa [expr {$tia_current * 1e12}]
measure::figure nf_db [expr {10.0 * log10($factor)}]
