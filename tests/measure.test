package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
source [file join $here helpers.tcl]

# waveform files

test read_waveforms-1.1 {columns by name} -body {
    set waves [measure::read_waveforms [file join $here cases waves_small.txt]]
    list [measure::column $waves time] [measure::column $waves OUT_I]
} -result {{0 1e-9 2e-9} {0.5 -0.25 1.5e-3}}

test read_waveforms-1.2 {missing file fails} -body {
    measure::read_waveforms [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read_waveforms-1.3 {garbled number fails} -body {
    measure::read_waveforms [file join $here cases waves_garbled.txt]
} -returnCodes error -match glob -result {*is not a finite number*}

test read_waveforms-1.4 {short row fails} -body {
    measure::read_waveforms [file join $here cases waves_short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3*}

test read_waveforms-1.7 {a nan sample fails} -body {
    measure::read_waveforms [file join $here cases waves_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a finite number*}

test read_waveforms-1.8 {an infinite sample fails} -body {
    measure::read_waveforms [file join $here cases waves_inf.txt]
} -returnCodes error -match glob -result {*'-inf' is not a finite number*}

test read_waveforms-1.6 {a header alone fails} -body {
    measure::read_waveforms [file join $here cases waves_header_only.txt]
} -returnCodes error -match glob -result {*holds no samples}

test read_waveforms-1.5 {unknown column fails} -body {
    measure::column [measure::read_waveforms [file join $here cases waves_small.txt]] out_q
} -returnCodes error -match glob -result {no waveform named out_q*}

test blocker_present-1.1 {a blocker ten times above its absence and above the floor} -body {
    measure::blocker_present 0.06 0.001 5e-3
} -result 0.06

test blocker_present-1.2 {a blocker under ten times its absence fails} -body {
    measure::blocker_present 0.06 0.007 5e-3
} -returnCodes error -match glob -result {no blocker*}

test blocker_present-1.3 {a blocker under the floor fails, however quiet its absence} -body {
    measure::blocker_present 6e-17 0.0 5e-3
} -returnCodes error -match glob -result {no blocker*}

# mean and peak

test mean-1.1 {uneven steps do not bias the mean} -body {
    # 0.2 for 10 ns on a fine grid, then 1.0 for 30 ns on a coarse one
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} { lappend times [expr {$k * 1e-10}]; lappend values 0.2 }
    for {set k 1} {$k <= 3} {incr k} { lappend times [expr {10e-9 + $k * 10e-9}]; lappend values 1.0 }
    lset values 100 0.2
    near [measure::mean $times $values 0 40e-9] [expr {(0.2 * 10 + 0.2 * 5 + 1.0 * 25) / 40.0}] 1e-9
} -result 1

test mean-1.2 {window outside the run fails} -body {
    lassign [ramp 0 1e-6 101] times values
    measure::mean $times $values 0.5e-6 2e-6
} -returnCodes error -match glob -result {*outside the run*}

test peak-1.1 {largest sample in the window} -body {
    lassign [sine 1e-6 1000 0.3 1e6 0.0 0.1] times values
    near [measure::peak $times $values 0 1e-6] 0.4 1e-3
} -result 1

# sine fit

test sine_fit-1.1 {amplitude and sign of two tones and an offset} -body {
    lassign [two_tones 1e-6 4000 0.05 {20e6 0.010 0.3} {1e6 0.002 -1.1}] times values
    set fit [measure::sine_fit $times $values {1e6 20e6} 0 1e-6]
    list [near [dict get $fit dc] 0.05 1e-6] \
        [near [measure::amplitude [dict get $fit 20e6]] 0.010 1e-6] \
        [near [measure::amplitude [dict get $fit 1e6]] 0.002 1e-6] \
        [near [lindex [dict get $fit 1e6] 0] [expr {0.002 * cos(-1.1)}] 1e-6]
} -result {1 1 1 1}

test sine_fit-1.2 {reversed phase reverses the in-phase part} -body {
    lassign [two_tones 1e-6 2000 0 {1e6 0.5 0.0} {3e6 0 0}] times values
    set a [lindex [dict get [measure::sine_fit $times $values 1e6 0 1e-6] 1e6] 0]
    lassign [two_tones 1e-6 2000 0 {1e6 0.5 3.14159265358979} {3e6 0 0}] times values
    set b [lindex [dict get [measure::sine_fit $times $values 1e6 0 1e-6] 1e6] 0]
    list [near $a 0.5 1e-6] [near $b -0.5 1e-6]
} -result {1 1}

test sine_fit-1.3 {uneven time steps} -body {
    lassign [uneven_sine 2e-7 20e6 0.1] times values
    near [measure::amplitude [dict get [measure::sine_fit $times $values 20e6 0 2e-7] 20e6]] 0.1 1e-4
} -result 1

test sine_fit-1.5 {a drifting level leaks into a plain fit but not into one with drift} -body {
    # 6 mV/us of drift under a 0.1 mV tone at 10 MHz, over two periods
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {0.6e-6 + 0.2e-6 * $k / 2000.0}]
        lappend times $t
        lappend values [expr {-3e-3 + 6000.0 * ($t - 0.7e-6) + 1e-4 * sin(2 * 3.14159265358979 * 10e6 * $t)}]
    }
    set plain [lindex [dict get [measure::sine_fit $times $values 10e6 0.6e-6 0.8e-6] 10e6] 1]
    set fit [measure::sine_fit $times $values 10e6 0.6e-6 0.8e-6 1]
    list [expr {abs($plain - 1e-4) > 5e-5}] [near [lindex [dict get $fit 10e6] 1] 1e-4 1e-7] \
        [near [dict get $fit drift] 6000.0 1.0] [near [dict get $fit dc] -3e-3 1e-7]
} -result {1 1 1 1}

test sine_fit-1.4 {a frequency the window cannot resolve fails} -body {
    lassign [two_tones 1e-6 2000 0 {1e6 0.5 0.0} {3e6 0 0}] times values
    measure::sine_fit $times $values {1e6 1e6} 0 1e-6
} -returnCodes error -match glob -result {singular fit*}

# edges

test first_rise-1.1 {interpolated rising edge after a time} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 0 0 1 1}
    list [measure::first_rise $times $values 0.5 0] [measure::first_rise $times $values 0.5 2]
} -result {0.5 3.5}

test first_rise-1.2 {a falling edge is not a rising one} -body {
    measure::first_rise {0 1 2} {1 0.5 0} 0.6 0
} -returnCodes error -match glob -result {no rising crossing*}

# settling

test settle_time-1.1 {exponential with a known time constant} -body {
    lassign [exponential 1e-7 0.3 2e-6 4001] times values
    near [measure::settle_time $times $values 0.3 0.01] [expr {1e-7 * log(100.0)}] 2e-9
} -result 1

test settle_time-1.2 {a late excursion sets the time} -body {
    lassign [exponential 1e-7 0.3 2e-6 4001] times values
    # a 3% bump at 1.5 us, as when the LO starts
    set bumped {}
    foreach t $times v $values { lappend bumped [expr {$t > 1.5e-6 && $t < 1.52e-6 ? $v * 1.03 : $v}] }
    expr {[measure::settle_time $times $bumped 0.3 0.01] > 1.5e-6}
} -result 1

test settle_time-1.3 {a waveform inside the band from the start} -body {
    measure::settle_time {0 1 2} {1.0 1.001 0.999} 1.0 0.01
} -result 0

test settle_time-1.4 {zero final value fails} -body {
    measure::settle_time {0 1 2} {0 0 0} 0 0.01
} -returnCodes error -match glob -result {*final value other than zero*}

# phase margin

test phase_margin-1.1 {two-pole loop with a known margin} -body {
    # T = 1000 / ((1 + s/p1)(1 + s/p2)); crossing near p2 gives about 52 deg
    lassign [two_pole_loop 1000 1e3 1e6] frequencies reals imaginaries
    near [measure::phase_margin $frequencies $reals $imaginaries] [two_pole_margin 1000 1e3 1e6] 0.5
} -result 1

test double_injection-1.1 {a loop of known margin, broken between unequal impedances} -body {
    lassign [two_pole_loop 300 1e4 5e6] frequencies reals imaginaries
    set loop [lmap r $reals i $imaginaries {list $r $i}]
    set raw [injected_loop $loop [break_ratios $frequencies] 2.0]
    set found [measure::double_injection {*}$raw]
    near [measure::phase_margin $frequencies [lmap p $found {lindex $p 0}] [lmap p $found {lindex $p 1}]] [two_pole_margin 300 1e4 5e6] 0.5
} -result 1

test double_injection-1.2 {the return ratio itself at every point} -body {
    set loop {{40.0 -3.0} {2.0 -5.0} {-0.3 -0.6}}
    set found [measure::double_injection {*}[injected_loop $loop {{0.1 0.0} {0.5 0.2} {2.0 -1.0}} 1.0]]
    set error 0.0
    foreach want $loop got $found {
        set error [expr {max($error, hypot([lindex $want 0] - [lindex $got 0], [lindex $want 1] - [lindex $got 1]))}]
    }
    expr {$error < 1e-9}
} -result 1

test double_injection-1.3 {the voltage run alone overstates the margin here} -body {
    lassign [two_pole_loop 300 1e4 5e6] frequencies reals imaginaries
    set loop [lmap r $reals i $imaginaries {list $r $i}]
    lassign [injected_loop $loop [break_ratios $frequencies] 1.0] vr vi
    set voltage_only [lmap r $vr i $vi {measure::complex_divide [list [expr {-[lindex $r 0]}] [expr {-[lindex $r 1]}]] $i}]
    set read [measure::phase_margin $frequencies [lmap p $voltage_only {lindex $p 0}] [lmap p $voltage_only {lindex $p 1}]]
    expr {abs($read - [two_pole_margin 300 1e4 5e6]) > 2.0}
} -result 1

test double_injection-1.4 {lists of unequal length fail} -body {
    measure::double_injection {{1 0}} {{1 0}} {{1 0}} {}
} -returnCodes error -match glob -result {*four equal lists*}

test read_complex_pair-1.1 {a five-column point with a nan fails} -body {
    set path [file join [tcltest::temporaryDirectory] pair_nan.txt]
    set channel [open $path w]
    puts $channel " frequency returned returned injected injected"
    puts $channel " 1e3 1 0 2 0"
    puts $channel " 2e3 nan 0 2 0"
    close $channel
    measure::read_complex_pair $path
} -returnCodes error -match glob -result {*not a finite number*}

test read_complex_pair-1.2 {a three-column file fails} -body {
    measure::read_complex_pair [file join $here cases loop_named.txt]
} -returnCodes error -match glob -result {*fields, not 5*}

test phase_margin-1.2 {a sign slip in the return ratio fails} -body {
    lassign [two_pole_loop 1000 1e3 1e6] frequencies reals imaginaries
    set negated_r {}
    set negated_i {}
    foreach r $reals i $imaginaries { lappend negated_r [expr {-$r}]; lappend negated_i [expr {-$i}] }
    measure::phase_margin $frequencies $negated_r $negated_i
} -returnCodes error -match glob -result {*not positive real*}

test phase_margin-1.3 {a loop that never crosses fails} -body {
    measure::phase_margin {1 10 100} {50 40 30} {0 -1 -2}
} -returnCodes error -match glob -result {*never falls through 1*}

test read_complex_pair-1.3 {missing file fails} -body {
    measure::read_complex_pair [file join $here cases no_such_loop.txt]
} -returnCodes error -match glob -result {no spectrum file*}

# reflection

test reflection_db-1.1 {matched, and a 20 ohm port} -body {
    list [expr {[measure::reflection_db {1 0} {0.02 0} 50] < -200}] \
        [near [measure::reflection_db {0.4 0} {0.02 0} 50] [expr {20 * log10(30.0 / 70.0)}] 1e-9]
} -result {1 1}

test reflection_db-1.2 {reactive port} -body {
    # Z = 50 + j50: |gamma| = |j50 / (100 + j50)| = 0.4472
    near [measure::reflection_db {0.02 0.0} {2e-4 -2e-4} 50] [expr {20 * log10(50.0 / hypot(100, 50))}] 1e-9
} -result 1

# run pairs

test half_difference-1.1 {offset cancels and the tone doubles} -body {
    set first [dict create dc 0.130 20e6 {0.004 -0.002}]
    set second [dict create dc -0.070 20e6 {-0.004 0.002}]
    list [measure::half_difference $first $second dc] [measure::half_difference $first $second 20e6]
} -result {0.1 {0.004 -0.002}}

test less_offset-1.1 {the offset of the pair comes off the third run} -body {
    set first [dict create dc 0.130]
    set second [dict create dc -0.070]
    set third [dict create dc 0.075]
    measure::less_offset $first $second $third dc
} -result 0.045

test channel_gain-1.1 {any lo alignment gives the same gain} -body {
    set gains {}
    foreach phi {0.0 0.7 1.5708 2.9} {
        lappend gains [measure::channel_gain [expr {54e-3 * cos($phi)}] [expr {-54e-3 * sin($phi)}] 1e-3]
    }
    expr {[measure::largest $gains] - [measure::smallest $gains] < 1e-9 && abs([lindex $gains 0] - 54) < 1e-9}
} -result 1

test channel_gain-1.2 {a low Q channel is not hidden by I} -body {
    # I at 34.7 dB and Q at 29.5 dB; the tone near the I axis
    set i [measure::channel_gain [expr {54.3e-3 * cos(0.1)}] [expr {-54.3e-3 * sin(0.1)}] 1e-3]
    set q [measure::channel_gain [expr {29.9e-3 * sin(0.1)}] [expr {29.9e-3 * cos(0.1)}] 1e-3]
    list [format %.1f [measure::db $i]] [format %.1f [measure::db $q]] [format %.1f [measure::db [measure::smallest [list $i $q]]]]
} -result {34.7 29.5 29.5}

test same_edges-1.1 {equal edges pass} -body {
    measure::same_edges {20.412e-9 20.413e-9 20.412e-9} 20e-12
} -result 20.412e-9

test same_edges-1.2 {a run a quarter period late fails, in either order} -body {
    list [catch {measure::same_edges {20.41e-9 20.675e-9} 20e-12}] [catch {measure::same_edges {20.675e-9 20.41e-9} 20e-12}]
} -result {1 1}

# running mean

test running_mean-1.1 {a sine over whole periods averages to its offset} -body {
    lassign [sine 2e-7 4001 0.2 100e6 0.3 0.05] times values
    lassign [measure::running_mean $times $values 50e-9 10e-9] centres means
    list [llength $centres] [near [measure::largest $means] 0.2 2e-4] [near [measure::smallest $means] 0.2 2e-4]
} -result {16 1 1}

test running_mean-1.2 {a step is spread over the window} -body {
    set times {0 1 2 3 3.000001 4 5 6}
    set values {0 0 0 0 1 1 1 1}
    lassign [measure::running_mean $times $values 2 1] centres means
    list $centres [lmap m $means {format %.3f $m}]
} -result {{1.0 2.0 3.0 4.0 5.0} {0.000 0.000 0.500 1.000 1.000}}

test running_mean-1.3 {a run shorter than the window fails} -body {
    measure::running_mean {0 1} {0 1} 5 1
} -returnCodes error -match glob -result {*shorter than one window*}

# worst of several

test smallest-1.1 {unequal values in both orders} -body {
    list [measure::smallest {31.2 29.5}] [measure::smallest {29.5 31.2}] [measure::largest {-38 -41}] [measure::largest {-41 -38}]
} -result {29.5 29.5 -38 -38}

test smallest-1.2 {no values fails} -body {
    measure::smallest {}
} -returnCodes error -result {no values to compare}

test figure-1.1 {printed as the sign-off tool reads it} -body {
    measure::figure gain_db 34.71
} -output "gain_db = 34.71\n"

test figure-1.2 {not a number fails} -body {
    measure::figure gain_db nan
} -returnCodes error -match glob -result {figure gain_db is not a number*}

cleanupTests
