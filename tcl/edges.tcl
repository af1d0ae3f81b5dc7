package provide kislo::edges 1.0

namespace eval edges {
    namespace export *
}

# Interpolated times where values cross level, rising or falling.
proc edges::crossings {times values level direction} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings needs two equal lists of at least two samples"
    }
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v >= $level && $v < $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Intervals {start end} where values are at or above level. A waveform that
# starts or ends above level gives an interval that starts at the first or ends
# at the last sample; whole pulses are those with both ends inside the run.
proc edges::intervals {times values level} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {[lindex $values 0] >= $level} {
        set rises [linsert $rises 0 $start]
    }
    if {[lindex $values end] >= $level} {
        lappend falls $stop
    }
    if {[llength $rises] != [llength $falls]} {
        error "unpaired crossings of $level"
    }
    set result {}
    foreach rise $rises fall $falls {
        lappend result [list $rise $fall]
    }
    return $result
}

proc edges::pulses {times values level} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    set result {}
    foreach interval [intervals $times $values $level] {
        lassign $interval rise fall
        if {$rise > $start && $fall < $stop} {
            lappend result $interval
        }
    }
    return $result
}

# Pulses that lie wholly inside [from, to].
proc edges::within {pulses from to} {
    set result {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$rise >= $from && $fall <= $to} {
            lappend result $pulse
        }
    }
    return $result
}

proc edges::mean_width {pulses} {
    if {[llength $pulses] == 0} {
        error "no whole pulse to measure"
    }
    set sum 0.0
    foreach pulse $pulses {
        lassign $pulse rise fall
        set sum [expr {$sum + $fall - $rise}]
    }
    return [expr {$sum / [llength $pulses]}]
}

proc edges::rises {pulses} {
    lmap pulse $pulses {lindex $pulse 0}
}

# Longest stretch that any interval of one list shares with any of the other; 0 when none.
proc edges::overlap {first second} {
    set longest 0.0
    foreach a $first {
        lassign $a a_start a_end
        foreach b $second {
            lassign $b b_start b_end
            set shared [expr {min($a_end, $b_end) - max($a_start, $b_start)}]
            if {$shared > $longest} {
                set longest $shared
            }
        }
    }
    return $longest
}

# Rising edges of the phases in their order of rotation (a list of lists, one
# per phase), merged in time: every edge must follow one of the phase before it,
# and the largest deviation of consecutive edges from spacing is returned.
proc edges::spacing_error {rises_by_phase spacing} {
    set count [llength $rises_by_phase]
    set tagged {}
    set phase 0
    foreach rises $rises_by_phase {
        if {[llength $rises] == 0} {
            error "phase $phase has no rising edge"
        }
        foreach t $rises {
            lappend tagged [list $t $phase]
        }
        incr phase
    }
    set tagged [lsort -real -index 0 $tagged]
    set worst 0.0
    set previous {}
    foreach entry $tagged {
        lassign $entry t phase
        if {$previous ne {}} {
            lassign $previous t_before phase_before
            if {$phase != ($phase_before + 1) % $count} {
                error "phase $phase follows phase $phase_before at $t"
            }
            set deviation [expr {abs($t - $t_before - $spacing)}]
            if {$deviation > $worst} {
                set worst $deviation
            }
        }
        set previous $entry
    }
    return $worst
}

# Mean delay of each edge from the latest reference edge before it.
proc edges::mean_delay {edges references} {
    set references [lsort -real $references]
    set sum 0.0
    set count 0
    foreach t $edges {
        set latest {}
        foreach r $references {
            if {$r > $t} {
                break
            }
            set latest $r
        }
        if {$latest ne {}} {
            set sum [expr {$sum + $t - $latest}]
            incr count
        }
    }
    if {$count == 0} {
        error "no edge follows a reference edge"
    }
    return [expr {$sum / $count}]
}

# The phase (index) whose first rise after a moment comes first, and that rise.
proc edges::first_after {intervals_by_phase moment} {
    set best {}
    set phase 0
    foreach intervals $intervals_by_phase {
        foreach interval $intervals {
            set rise [lindex $interval 0]
            if {$rise > $moment} {
                if {$best eq {} || $rise < [lindex $best 1]} {
                    set best [list $phase $rise]
                }
                break
            }
        }
        incr phase
    }
    if {$best eq {}} {
        error "no phase rises after $moment"
    }
    return $best
}

# Longest stretch that an interval starting after moment shares with any
# interval of another phase, the tails of earlier intervals included.
proc edges::overlap_after {intervals_by_phase moment} {
    set longest 0.0
    set count [llength $intervals_by_phase]
    for {set p 0} {$p < $count} {incr p} {
        set fresh {}
        foreach interval [lindex $intervals_by_phase $p] {
            if {[lindex $interval 0] > $moment} {
                lappend fresh $interval
            }
        }
        for {set q 0} {$q < $count} {incr q} {
            if {$q != $p} {
                set longest [expr {max($longest, [overlap $fresh [lindex $intervals_by_phase $q]])}]
            }
        }
    }
    return $longest
}

# Largest less smallest.
proc edges::spread {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set sorted [lsort -real $values]
    expr {[lindex $sorted end] - [lindex $sorted 0]}
}

# Pulses of each phase (a list of lists, phase 0 first) in whole turns of the
# period from the first phase-0 rise after from, as many as end by to, so that
# every phase is read the same number of times. A phase with a pulse too
# many or too few fails.
proc edges::turns {pulses_by_phase from to period} {
    set first {}
    foreach pulse [lindex $pulses_by_phase 0] {
        if {[lindex $pulse 0] >= $from} {
            set first [lindex $pulse 0]
            break
        }
    }
    if {$first eq {}} {
        error "no phase-0 pulse after $from"
    }
    set count [expr {int(($to - $first) / $period)}]
    if {$count < 1} {
        error "no whole turn between $first and $to"
    }
    set stop [expr {$first + $count * $period}]
    set margin [expr {$period / 8}]
    set result {}
    set phase 0
    foreach pulses $pulses_by_phase {
        set kept {}
        foreach pulse $pulses {
            set rise [lindex $pulse 0]
            if {$rise >= $first - $margin && $rise < $stop - $margin} {
                lappend kept $pulse
            }
        }
        if {[llength $kept] != $count} {
            error "phase $phase has [llength $kept] pulses in $count turns"
        }
        lappend result $kept
        incr phase
    }
    return $result
}
