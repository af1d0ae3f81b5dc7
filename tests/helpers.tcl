# synthetic waveforms with known answers

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ramp {from to count} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$from + ($to - $from) * $k / ($count - 1.0)}]
        lappend times $t
        lappend values $t
    }
    list $times $values
}

proc sine {length count offset frequency phase amplitude} {
    set pi 3.14159265358979323846
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$length * $k / ($count - 1.0)}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
    }
    list $times $values
}

# each tone is {frequency amplitude phase}, summed as amplitude * cos(2 pi f t + phase)
proc two_tones {length count offset first second} {
    set pi 3.14159265358979323846
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$length * $k / ($count - 1.0)}]
        set v $offset
        foreach tone [list $first $second] {
            lassign $tone frequency amplitude phase
            set v [expr {$v + $amplitude * cos(2 * $pi * $frequency * $t + $phase)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

# a sine sampled densely in the first half and sparsely in the second,
# with a constant added only on the dense half so that a plain average is biased
proc uneven_sine {length frequency amplitude} {
    set pi 3.14159265358979323846
    set times {}
    set values {}
    for {set k 0} {$k < 2000} {incr k} {
        lappend times [expr {0.5 * $length * $k / 2000.0}]
    }
    for {set k 0} {$k <= 200} {incr k} {
        lappend times [expr {0.5 * $length + 0.5 * $length * $k / 200.0}]
    }
    foreach t $times {
        lappend values [expr {$amplitude * sin(2 * $pi * $frequency * $t)}]
    }
    list $times $values
}

proc exponential {tau final length count} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$length * $k / ($count - 1.0)}]
        lappend times $t
        lappend values [expr {$final * (1 - exp(-$t / $tau))}]
    }
    list $times $values
}

proc two_pole_loop {dc first second} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {pow(10, 1 + 7.0 * $k / 400)}]
        # 1 / ((1 + j a)(1 + j b)) = (1 - a b - j (a + b)) / ((1 + a^2)(1 + b^2))
        set a [expr {$f / $first}]
        set b [expr {$f / $second}]
        set scale [expr {$dc / ((1 + $a * $a) * (1 + $b * $b))}]
        lappend frequencies $f
        lappend reals [expr {$scale * (1 - $a * $b)}]
        lappend imaginaries [expr {-$scale * ($a + $b)}]
    }
    list $frequencies $reals $imaginaries
}

# margin of the same loop from its closed form, by bisection on |T| = 1
proc two_pole_margin {dc first second} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$dc / sqrt((1 + pow($f / $first, 2)) * (1 + pow($f / $second, 2)))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    set pi 3.14159265358979323846
    expr {180.0 - (atan($f / $first) + atan($f / $second)) * 180.0 / $pi}
}

# run folders for the post-processing scripts

proc write_waves {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

proc run_post {script folder {vdd 1.2}} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set command [list env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd tclsh [file join $::repository benches post $script.tcl]]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list error $output]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list ok $figures]
}

proc fresh_folder {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# times: coarse up to from, fine over the read window
proc bench_times {stop from coarse fine} {
    set times {}
    for {set t 0.0} {$t < $from - 1e-15} {set t [expr {$t + $coarse}]} {
        lappend times $t
    }
    set count [expr {int(round(($stop - $from) / $fine))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$from + $k * $fine}]
    }
    return $times
}

# a 25% phase-0 gate that starts at edge and runs at the lo frequency
proc gate_wave {t edge flo vdd} {
    if {$t < $edge} {
        return 0.0
    }
    set phase [expr {fmod(($t - $edge) * $flo, 1.0)}]
    expr {$phase < 0.25 ? $vdd : 0.0}
}

# A loop of known return ratio T, broken where the driving side has impedance
# ratio x = Zs/Zl to the driven side, as the raw phasors of a double injection:
# {voltage_returned voltage_injected current_returned current_injected}, each a
# list over frequencies. Tv = T (1 + x) + x, Ti = T (1 + 1/x) + 1/x.
proc injected_loop {loop ratios injected} {
    set vr {}
    set vi {}
    set ir {}
    set ii {}
    foreach t $loop x $ratios {
        lassign $t tr ti
        lassign $x xr xi
        # Tv = T + T x + x
        set tx [list [expr {$tr * $xr - $ti * $xi}] [expr {$tr * $xi + $ti * $xr}]]
        set tvr [expr {$tr + [lindex $tx 0] + $xr}]
        set tvi [expr {$ti + [lindex $tx 1] + $xi}]
        lappend vr [list [expr {-$tvr * $injected}] [expr {-$tvi * $injected}]]
        lappend vi [list $injected 0.0]
        # Ti = T + (T + 1) / x, then the driven share Ti / (1 + Ti) of the injected current
        set scale [expr {$xr * $xr + $xi * $xi}]
        set qr [expr {(($tr + 1) * $xr + $ti * $xi) / $scale}]
        set qi [expr {($ti * $xr - ($tr + 1) * $xi) / $scale}]
        set tir [expr {$tr + $qr}]
        set tii [expr {$ti + $qi}]
        set dr [expr {1.0 + $tir}]
        set scale [expr {$dr * $dr + $tii * $tii}]
        set sr [expr {($tir * $dr + $tii * $tii) / $scale}]
        set si [expr {($tii * $dr - $tir * $tii) / $scale}]
        lappend ir [list [expr {$sr * $injected}] [expr {$si * $injected}]]
        lappend ii [list $injected 0.0]
    }
    list $vr $vi $ir $ii
}

# impedance ratios that move with frequency, as a tia's output and feedback network do
proc break_ratios {frequencies} {
    lmap f $frequencies {list [expr {0.05 + 0.4 * $f / ($f + 3e7)}] [expr {0.2 * $f / ($f + 1e7)}]}
}
