package provide kislo::measure 1.0

namespace eval measure {
    namespace export *
}

# waveform files

# Reads a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale set.
# Returns a dict of column name to list of numbers.
proc measure::read_waveforms {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "$path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$path line $row has [llength $words] fields, not $width"
        }
        set index 0
        foreach word $words {
            if {![finite $word]} {
                error "$path line $row: '$word' is not a finite number"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    set result {}
    foreach name $names column $columns {
        dict set result [string tolower $name] $column
    }
    return $result
}

# nan and inf read as doubles in Tcl, so they are refused here
proc measure::finite {word} {
    if {![string is double -strict $word]} {
        return 0
    }
    if {[catch {expr {abs($word) < Inf}} below]} {
        return 0
    }
    return $below
}

proc measure::column {waves name} {
    set name [string tolower $name]
    if {![dict exists $waves $name]} {
        error "no waveform named $name (have [dict keys $waves])"
    }
    return [dict get $waves $name]
}

# window and trapezoid weights

# Samples of t and v inside [from, to], with trapezoid weights, as {times values weights}.
proc measure::window {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    if {$to <= $from} {
        error "window \[$from, $to\] is empty"
    }
    if {[lindex $times 0] > $from + 1e-15 || [lindex $times end] < $to - 1e-15} {
        error "window \[$from, $to\] lies outside the run \[[lindex $times 0], [lindex $times end]\]"
    }
    set inside {}
    set kept {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
            lappend kept $v
        }
    }
    set count [llength $inside]
    if {$count < 8} {
        error "window \[$from, $to\] holds only $count samples"
    }
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {$k > 0 ? [lindex $inside $k] - [lindex $inside [expr {$k - 1}]] : 0.0}]
        set right [expr {$k < $count - 1 ? [lindex $inside [expr {$k + 1}]] - [lindex $inside $k] : 0.0}]
        lappend weights [expr {0.5 * ($left + $right)}]
    }
    return [list $inside $kept $weights]
}

proc measure::mean {times values from to} {
    lassign [window $times $values $from $to] inside kept weights
    set sum 0.0
    set total 0.0
    foreach v $kept w $weights {
        set sum [expr {$sum + $v * $w}]
        set total [expr {$total + $w}]
    }
    return [expr {$sum / $total}]
}

proc measure::peak {times values from to} {
    lassign [window $times $values $from $to] inside kept
    set top [lindex $kept 0]
    foreach v $kept {
        if {$v > $top} {
            set top $v
        }
    }
    return $top
}

# sine fit

# Least-squares fit of a constant and one sine at each frequency over [from, to],
# weighted by sample spacing so that uneven time steps do not bias it.
# Returns a dict: dc, and for each frequency f a list {in-phase quadrature} with
# v = in-phase * cos(2 pi f t) + quadrature * sin(2 pi f t). With drift set, a
# straight line through the window's centre is fitted too (key drift, in per
# second), so that a level still settling does not leak into the sines; dc is
# then the level at the centre.
proc measure::sine_fit {times values frequencies from to {drift 0}} {
    lassign [window $times $values $from $to] inside kept weights
    set pi 3.14159265358979323846
    set centre [expr {0.5 * ($from + $to)}]
    set extra [expr {$drift ? 1 : 0}]
    set size [expr {1 + $extra + 2 * [llength $frequencies]}]
    set gram [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach t $inside v $kept w $weights {
        set basis [list 1.0]
        if {$drift} {
            lappend basis [expr {$t - $centre}]
        }
        foreach f $frequencies {
            set angle [expr {2.0 * $pi * $f * $t}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set wi [expr {$w * [lindex $basis $i]}]
            lset right $i [expr {[lindex $right $i] + $wi * $v}]
            for {set j $i} {$j < $size} {incr j} {
                lset gram $i $j [expr {[lindex $gram $i $j] + $wi * [lindex $basis $j]}]
            }
        }
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset gram $i $j [lindex $gram $j $i]
        }
    }
    set solution [solve $gram $right]
    set result [dict create dc [lindex $solution 0]]
    set index 1
    if {$drift} {
        dict set result drift [lindex $solution 1]
        incr index
    }
    foreach f $frequencies {
        dict set result $f [lrange $solution $index [expr {$index + 1}]]
        incr index 2
    }
    return $result
}

proc measure::amplitude {pair} {
    lassign $pair a b
    return [expr {hypot($a, $b)}]
}

# Gaussian elimination with partial pivoting.
proc measure::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    for {set k 0} {$k < $size} {incr k} {
        set scale [expr {max($scale, abs([lindex $matrix $k $k]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $best $column])} {
                set best $row
            }
        }
        set pivot [lindex $matrix $best $column]
        if {abs($pivot) <= 1e-10 * $scale} {
            error "singular fit: the window cannot tell the frequencies apart"
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $best]
            lset vector $best [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $pivot}]
            if {$factor == 0.0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# edges and settling

# Time of the first rising crossing of level after a given time, interpolated.
proc measure::first_rise {times values level after} {
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {} && $t > $after && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "no rising crossing of $level after $after"
}

# Last time the waveform is outside band (a fraction of final) around final: the
# end of the last excursion, interpolated onto the band edge. Returns the first
# time sample when the waveform never leaves the band.
proc measure::settle_time {times values final band} {
    if {$final == 0} {
        error "a relative band needs a final value other than zero"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle_time needs two equal lists of at least two samples"
    }
    set limit [expr {abs($final) * $band}]
    set last [lindex $times 0]
    set previous_t {}
    foreach t $times v $values {
        set error [expr {abs($v - $final)}]
        if {$previous_t ne {} && $previous_error > $limit && $error <= $limit} {
            set last [expr {$previous_t + ($previous_error - $limit) * ($t - $previous_t) / ($previous_error - $error)}]
        }
        if {$error > $limit} {
            set last $t
        }
        set previous_t $t
        set previous_error $error
    }
    return $last
}

# small-signal figures

# Phase margin in degrees of a return ratio T (positive real at low frequency):
# 180 + arg(T) at the first frequency where |T| falls through 1, with the phase
# unwrapped from the lowest frequency.
proc measure::phase_margin {frequencies reals imaginaries} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $reals] || [llength $reals] != [llength $imaginaries]} {
        error "phase_margin needs three equal lists of at least two points"
    }
    set pi 3.14159265358979323846
    set phases {}
    set previous {}
    set turns 0.0
    foreach re $reals im $imaginaries {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$phase + $turns - $previous > 180.0} { set turns [expr {$turns - 360.0}] }
            while {$phase + $turns - $previous < -180.0} { set turns [expr {$turns + 360.0}] }
        }
        set previous [expr {$phase + $turns}]
        lappend phases $previous
    }
    if {abs([lindex $phases 0]) > 45.0} {
        error "the loop gain is not positive real at the lowest frequency (phase [lindex $phases 0] deg)"
    }
    set magnitude0 [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])}]
    if {$magnitude0 <= 1.0} {
        error "the loop gain is below 1 at the lowest frequency"
    }
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set low [expr {hypot([lindex $reals [expr {$k - 1}]], [lindex $imaginaries [expr {$k - 1}]])}]
        set high [expr {hypot([lindex $reals $k], [lindex $imaginaries $k])}]
        if {$low > 1.0 && $high <= 1.0} {
            set share [expr {log($low) / (log($low) - log($high))}]
            set phase [expr {[lindex $phases [expr {$k - 1}]] + $share * ([lindex $phases $k] - [lindex $phases [expr {$k - 1}]])}]
            return [expr {180.0 + $phase}]
        }
    }
    error "the loop gain never falls through 1"
}

# Return loss figure: 20 log10 |(Z - R0) / (Z + R0)| for Z = V / I, each a
# phasor {in-phase quadrature}.
proc measure::reflection_db {voltage current reference} {
    lassign $voltage vr vi
    lassign $current ir ii
    set denominator [expr {$ir * $ir + $ii * $ii}]
    if {$denominator == 0} {
        error "no current at the port"
    }
    set zr [expr {($vr * $ir + $vi * $ii) / $denominator}]
    set zi [expr {($vi * $ir - $vr * $ii) / $denominator}]
    set gamma [expr {hypot($zr - $reference, $zi) / hypot($zr + $reference, $zi)}]
    if {$gamma == 0} {
        return -300.0
    }
    return [expr {20.0 * log10($gamma)}]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "no level in dB for a ratio of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc measure::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set low [lindex $values 0]
    foreach v $values {
        if {$v < $low} { set low $v }
    }
    return $low
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set high [lindex $values 0]
    foreach v $values {
        if {$v > $high} { set high $v }
    }
    return $high
}

# Prints a figure as the sign-off tool reads it.
proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# run pairs

# Half the difference of one component of two fits whose tones were reversed.
# key is dc or a frequency; the result is a number or a phasor.
proc measure::half_difference {first second key} {
    set a [dict get $first $key]
    set b [dict get $second $key]
    if {[llength $a] != [llength $b]} {
        error "fits differ in shape for $key"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {0.5 * ($x - $y)}]
    }
    return $result
}

# Gain of one channel from two run pairs whose tones are 90 degrees apart: the
# settled outputs are G A cos(phi) and -G A sin(phi), so their length is G A.
proc measure::channel_gain {in_phase quadrature amplitude} {
    if {$amplitude <= 0} {
        error "tone amplitude must be positive"
    }
    return [expr {hypot($in_phase, $quadrature) / $amplitude}]
}

# The first phase-0 edge of every run of a set must agree within tolerance, or
# the offset cancellation of the pair is void.
proc measure::same_edges {edges tolerance} {
    set low [smallest $edges]
    set high [largest $edges]
    if {$high - $low > $tolerance} {
        error "runs started the divider apart: phase-0 edges at $edges"
    }
    return $low
}

# Running mean over width, evaluated every step from the first full window on,
# from the cumulative trapezoid integral. Returns {times values}.
proc measure::running_mean {times values width step} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "running_mean needs two equal lists of at least two samples"
    }
    if {$width <= 0 || $step <= 0} {
        error "running_mean needs a positive width and step"
    }
    set integral [list 0.0]
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    set sum 0.0
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        lappend integral $sum
        set previous_t $t
        set previous_v $v
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {$stop - $start < $width} {
        error "the run is shorter than one window of $width"
    }
    set centres {}
    set means {}
    set low 0
    set high 0
    set count [llength $times]
    for {set centre [expr {$start + 0.5 * $width}]} {$centre <= $stop - 0.5 * $width + 1e-18} {set centre [expr {$centre + $step}]} {
        set from [expr {$centre - 0.5 * $width}]
        set to [expr {$centre + 0.5 * $width}]
        while {$low < $count - 2 && [lindex $times [expr {$low + 1}]] <= $from} { incr low }
        while {$high < $count - 2 && [lindex $times [expr {$high + 1}]] < $to} { incr high }
        set left [interpolate $times $integral $low $from]
        set right [interpolate $times $integral $high $to]
        lappend centres $centre
        lappend means [expr {($right - $left) / $width}]
    }
    list $centres $means
}

# integral at t, between samples index and index + 1, for a piecewise-linear waveform
proc measure::interpolate {times integral index t} {
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set i0 [lindex $integral $index]
    set i1 [lindex $integral [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $i0
    }
    set share [expr {($t - $t0) / ($t1 - $t0)}]
    return [expr {$i0 + ($i1 - $i0) * $share}]
}

# One component of a third run less the offset that a reversed pair shows,
# (first + second) / 2. The pair and the third run must share the offset.
proc measure::less_offset {first second third key} {
    set a [dict get $first $key]
    set b [dict get $second $key]
    set c [dict get $third $key]
    if {[llength $a] != [llength $b] || [llength $a] != [llength $c]} {
        error "fits differ in shape for $key"
    }
    set result {}
    foreach x $a y $b z $c {
        lappend result [expr {$z - 0.5 * ($x + $y)}]
    }
    return $result
}

# A blocker reached the node when its tone stands at least ten times above the
# same frequency without it, and above an absolute floor in volts.
proc measure::blocker_present {loud quiet floor} {
    if {$loud < $floor || $loud < 10.0 * $quiet} {
        error "no blocker at the node: $loud V against $quiet V without it and a floor of $floor V"
    }
    return $loud
}

# loop gain by double injection

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Reads two complex vectors that wrdata wrote against frequency with
# wr_singlescale set (frequency, then real and imaginary of each). Returns
# {frequencies first second}, each vector a list of {real imaginary}.
proc measure::read_complex_pair {path} {
    if {![file readable $path]} {
        error "no spectrum file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] > 0 && ![string is double -strict [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0]]} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] < 2} {
        error "$path holds fewer than two points"
    }
    set frequencies {}
    set first {}
    set second {}
    set row 0
    foreach line $lines {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "$path point $row has [llength $words] fields, not 5"
        }
        foreach word $words {
            if {![finite $word]} {
                error "$path point $row: '$word' is not a finite number"
            }
        }
        lassign $words f ar ai br bi
        lappend frequencies $f
        lappend first [list $ar $ai]
        lappend second [list $br $bi]
    }
    list $frequencies $first $second
}

# Return ratio from a voltage and a current injection at one break point
# (Middlebrook). The voltage run gives the driven side's voltage against the
# injected side's, Tv = -returned / injected; the current run gives the current
# into the driven side against the injected current, Ti = returned / (injected -
# returned). T = (Tv Ti - 1) / (Tv + Ti + 2). Each argument is a list of phasors.
proc measure::double_injection {voltage_returned voltage_injected current_returned current_injected} {
    set count [llength $voltage_returned]
    if {$count == 0 || [llength $voltage_injected] != $count || [llength $current_returned] != $count || [llength $current_injected] != $count} {
        error "double injection needs four equal lists of phasors"
    }
    set loop {}
    foreach vr $voltage_returned vi $voltage_injected ir $current_returned ii $current_injected {
        lassign [complex_divide $vr $vi] a b
        set tv [list [expr {-$a}] [expr {-$b}]]
        lassign $ii iir iii
        lassign $ir irr iri
        set ti [complex_divide $ir [list [expr {$iir - $irr}] [expr {$iii - $iri}]]]
        lassign [complex_multiply $tv $ti] pr pi
        lassign $tv tvr tvi
        lassign $ti tir tii
        lappend loop [complex_divide [list [expr {$pr - 1.0}] $pi] [list [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]]
    }
    return $loop
}
