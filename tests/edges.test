package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file normalize [file join $here ..]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl edges.tcl]
source [file join $here helpers.tcl]

# trapezoid pulses of the given width at half height, 10 ps edges, on a 1 ps grid
proc pulse_train {starts width stop {high 1.0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= int(round($stop / 1e-12))} {incr k} {
        set t [expr {$k * 1e-12}]
        set v 0.0
        foreach start $starts {
            set rise [expr {$start - 5e-12}]
            set fall [expr {$start + $width - 5e-12}]
            if {$t >= $rise && $t < $rise + 10e-12} {
                set v [expr {($t - $rise) / 10e-12}]
            } elseif {$t >= $rise + 10e-12 && $t < $fall} {
                set v 1.0
            } elseif {$t >= $fall && $t < $fall + 10e-12} {
                set v [expr {1.0 - ($t - $fall) / 10e-12}]
            }
        }
        lappend times $t
        lappend values [expr {$v * $high}]
    }
    list $times $values
}

# crossings and pulses

test crossings-1.1 {rising and falling crossings of a known pulse} -body {
    lassign [pulse_train {100e-12} 250e-12 500e-12] times values
    list [near [lindex [edges::crossings $times $values 0.5 rise] 0] 100e-12 1e-15] \
        [near [lindex [edges::crossings $times $values 0.5 fall] 0] 350e-12 1e-15] \
        [near [lindex [edges::crossings $times $values 0.8 rise] 0] 103e-12 1e-15]
} -result {1 1 1}

test crossings-1.2 {an unknown direction fails} -body {
    edges::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-1.3 {lists of unequal length fail} -body {
    edges::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*two equal lists*}

test pulses-1.1 {widths of whole pulses only} -body {
    # starts high, so the first interval is cut by the run's start and left out
    lassign [pulse_train {-100e-12 400e-12 900e-12} 200e-12 1200e-12] times values
    set pulses [edges::pulses $times $values 0.5]
    list [llength $pulses] [near [edges::mean_width $pulses] 200e-12 1e-15] \
        [llength [edges::intervals $times $values 0.5]]
} -result {2 1 3}

test pulses-1.2 {a run that ends high closes its last interval there} -body {
    lassign [pulse_train {100e-12 700e-12} 300e-12 800e-12] times values
    lindex [edges::intervals $times $values 0.5] end
} -result {7e-10 8e-10}

test pulses-1.3 {no whole pulse fails} -body {
    edges::mean_width {}
} -returnCodes error -match glob -result {no whole pulse*}

test within-1.1 {pulses inside a window} -body {
    edges::within {{1 2} {3 4} {5 6}} 2.5 5.5
} -result {{3 4}}

# overlap

test overlap-1.1 {longest shared stretch, either order} -body {
    set first {{0 10} {20 30}}
    set second {{9 12} {27 40}}
    list [edges::overlap $first $second] [edges::overlap $second $first]
} -result {3 3}

test overlap-1.2 {no shared stretch gives zero} -body {
    edges::overlap {{0 10}} {{10 20} {25 30}}
} -result 0.0

test overlap_after-1.1 {a fresh pulse against the tail of a held phase} -body {
    # phase 1 is held to 14 while phase 0 rises fresh at 12; phase 2 and 3 tails overlap each other only
    set intervals {{{0 5} {12 20}} {{0 14}} {{0 6}} {{0 7}}}
    list [edges::overlap_after $intervals 4] [edges::overlap_after $intervals 13]
} -result {2 0.0}

test first_after-1.1 {the phase that rises first after the release} -body {
    set early {{{0 5} {12 20}} {{0 9} {30 40}} {{0 5} {9 11}} {{0 5}}}
    set late {{{0 5} {12 20}} {{0 9} {30 40}} {{0 5} {13 15}} {{0 5}}}
    list [edges::first_after $early 6] [edges::first_after $late 6]
} -result {{2 9} {0 12}}

test first_after-1.2 {no rise after the release fails} -body {
    edges::first_after {{{0 5}} {{0 6}}} 6
} -returnCodes error -match glob -result {no phase rises*}

# edge spacing

test spacing_error-1.1 {largest deviation from a quarter period} -body {
    # phase 180 rises 3 ps late in the second turn
    set quarter 265e-12
    set rises {}
    foreach phase {0 1 2 3} {
        set list {}
        foreach turn {0 1} {
            set t [expr {($turn * 4 + $phase) * $quarter}]
            if {$phase == 2 && $turn == 1} {
                set t [expr {$t + 3e-12}]
            }
            lappend list $t
        }
        lappend rises $list
    }
    near [edges::spacing_error $rises $quarter] 3e-12 1e-16
} -result 1

test spacing_error-1.2 {crossed phases fail} -body {
    edges::spacing_error {{0 4} {3 7} {2 6} {1 5}} 1
} -returnCodes error -match glob -result {phase * follows phase *}

test spacing_error-1.3 {a phase without edges fails} -body {
    edges::spacing_error {{0 4} {1 5} {} {3 7}} 1
} -returnCodes error -match glob -result {phase 2 has no rising edge}

test mean_delay-1.1 {delay from the latest reference edge} -body {
    near [edges::mean_delay {1.2 2.4 3.1} {0 1 2 3}] [expr {(0.2 + 0.4 + 0.1) / 3}] 1e-12
} -result 1

test mean_delay-1.2 {edges before every reference fail} -body {
    edges::mean_delay {0.5} {1 2}
} -returnCodes error -match glob -result {no edge follows*}

test turns-1.1 {the same number of pulses of every phase} -body {
    # period 4, phase k at 4 n + k with width 0.8; phase 0 starts at 1 so the window opens on phase 1
    set phases {}
    foreach phase {0 1 2 3} {
        set pulses {}
        for {set n 0} {$n < 6} {incr n} {
            set rise [expr {4 * $n + $phase + ($phase == 0 ? 4 : 0)}]
            lappend pulses [list $rise [expr {$rise + 0.8}]]
        }
        lappend phases $pulses
    }
    set kept [edges::turns $phases 2 21 4]
    list [lmap pulses $kept {llength $pulses}] [lindex $kept 0 0 0] [lindex $kept 3 end 0]
} -result {{4 4 4 4} 4 19}

test turns-1.2 {a missing pulse fails} -body {
    edges::turns {{{0 1} {4 5} {8 9}} {{1 2} {9 10}} {{2 3} {6 7} {10 11}} {{3 4} {7 8} {11 12}}} 0 13 4
} -returnCodes error -match glob -result {phase 1 has 2 pulses in 3 turns}

test spread-1.1 {largest less smallest, in any order} -body {
    list [edges::spread {3 1 2}] [edges::spread {1 3 2}]
} -result {2 2}

test spread-1.2 {no values fail} -body {
    edges::spread {}
} -returnCodes error -match glob -result {no values*}

# the phases post script on a written run

# four 25% phases at the lo, phase 90 narrower by 3 ps after the step as well as before it
proc phases_run {folder {narrow 3e-12}} {
    set quarter [expr {0.25 / 942.5e6}]
    set stop 13e-9
    set columns {}
    foreach phase {0 1 2 3} {
        set starts {}
        for {set t [expr {3e-9 + $phase * $quarter}]} {$t < $stop} {set t [expr {$t + 4 * $quarter}]} {
            lappend starts $t
        }
        set width [expr {$quarter - 20e-12 - ($phase == 1 ? $narrow : 0)}]
        lassign [pulse_train $starts $width $stop 1.2] times values
        lappend columns $values
    }
    # the 2xlo reference rises with phases 0 and 180
    set reference {}
    foreach a [lindex $columns 0] b [lindex $columns 1] c [lindex $columns 2] d [lindex $columns 3] {
        lappend reference [expr {max($a, $c) > 0.6 ? 1.2 : 0.0}]
    }
    set rows {}
    foreach t $times a [lindex $columns 0] b [lindex $columns 1] c [lindex $columns 2] d [lindex $columns 3] r $reference {
        lappend rows [list $t $a $b $c $d $r 1.2 -3e-3]
    }
    write_waves [file join $folder phases.txt] {time g0 g90 g180 g270 reference supply_v supply_i} $rows
    set ramp {}
    for {set k 0} {$k <= 100} {incr k} {
        set gate [expr {0.012 * $k}]
        lappend ramp [list $gate $gate [expr {$gate > 0.4 ? 1e-3 * ($gate - 0.4) : 0.0}]]
    }
    write_waves [file join $folder threshold.txt] {time gate drain} $ramp
    # start-up: all phases high to 1.6 ns, then phase 0 first
    for {set run 0} {$run < 8} {incr run} {
        set rows {}
        for {set k 0} {$k <= 2500} {incr k} {
            set t [expr {$k * 1e-12}]
            set held [expr {$t < 1.6e-9 ? 1.2 : 0.0}]
            set fresh [expr {$t > 1.9e-9 && $t < 2.1e-9 ? 1.2 : 0.0}]
            lappend rows [list $t [expr {max($held, $fresh)}] $held $held $held [expr {$t > 1e-9 ? 1.2 : 0.0}]]
        }
        write_waves [file join $folder startup_$run.txt] {time g0 g90 g180 g270 enable} $rows
    }
}

test phases_post-1.1 {width spread, overlap and power of a known run} -body {
    set folder [fresh_folder phases_known]
    phases_run $folder
    lassign [run_post phases $folder] status figures
    list $status [near [dict get $figures width_spread_ps] 3 0.01] \
        [near [dict get $figures width0_ps] [expr {0.25e12 / 942.5e6 - 20}] 0.01] \
        [dict get $figures overlap_ps] [near [dict get $figures power_mw] 3.6 1e-3] \
        [near [dict get $figures width_supply_ps_per_v] 0 1e-3]
} -result {ok 1 1 0 1 1}

test startup_post-1.1 {phase 0 first after the hold, no overlap} -body {
    set folder [fresh_folder startup_known]
    phases_run $folder
    lassign [run_post startup $folder] status figures
    list $status [dict get $figures first_phase_errors] [dict get $figures startup_overlap_ps]
} -result {ok 0 0}

test phases_post-1.2 {a missing start-up run fails} -body {
    set folder [fresh_folder phases_missing]
    phases_run $folder 0
    file delete [file join $folder startup_5.txt]
    lindex [run_post startup $folder] 0
} -result error

test phases_post-1.3 {a garbled waveform fails} -body {
    set folder [fresh_folder phases_garbled]
    phases_run $folder 0
    set channel [open [file join $folder threshold.txt] a]
    puts $channel " 1.3 nan 1e-3"
    close $channel
    lindex [run_post phases $folder] 0
} -result error

cleanupTests
