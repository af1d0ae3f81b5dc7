# Runs a bench again from a signoff sim run's own deck with the reference
# integration (gear, reltol = 1e-4) and prints both runs' figures.
#   tclsh tools/reference.tcl BENCH CORNER ?JOBS? ?SOURCE? ?OPTIONS?
# SOURCE defaults to the last `signoff sim signoff/kislo.toml BENCH --corner CORNER`.
# OPTIONS "as-is" keeps the deck's own integration, to rerun a candidate whose
# waveforms are gone; its runs then go to build/reference/BENCH/CORNER-candidate.
# The deck's control loops are unrolled, one ngspice run a combination, at most
# JOBS at once, and the candidate's waveforms go through the same post script.

lassign $argv bench corner jobs source options
if {[llength $argv] < 2 || [llength $argv] > 5 || $options ni {"" reference as-is}} {
    puts stderr "usage: tclsh tools/reference.tcl BENCH CORNER ?JOBS? ?SOURCE? ?as-is?"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {$jobs eq ""} {
    set jobs 1
}
if {$source eq ""} {
    set source [file join $root build signoff kislo.sim.$bench spec $bench $corner]
}
set source [file normalize $source]
set init [file join $root build signoff kislo.sim.$bench spice]
set folder [file join $root build reference $bench $corner[expr {$options eq "as-is" ? "-candidate" : ""}]]
foreach path [list [file join $source run.sp] [file join $source cells.spice] [file join $source post.log.cmd] [file join $init .spiceinit]] {
    if {![file readable $path]} {
        puts stderr "no $path: run signoff sim signoff/kislo.toml $bench --corner $corner first"
        exit 1
    }
}

source [file join $root tcl config.tcl]

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# every combination of the control section's loop values, as {name value ...}
proc combinations {loops} {
    set result [list {}]
    foreach {name values} $loops {
        set grown {}
        foreach partial $result {
            foreach value $values {
                lappend grown [concat $partial [list $name $value]]
            }
        }
        set result $grown
    }
    return $result
}

# the circuit with its option lines set to the reference, and the control section apart
set text [slurp [file join $source run.sp]]
if {![regexp -indices {(?m)^\.control\s*$} $text control] || ![regexp -indices {(?m)^\.endc\s*$} $text endc]} {
    puts stderr "no control section in [file join $source run.sp]"
    exit 1
}
set circuit {}
set header 1
foreach line [split [string range $text 0 [lindex $control 0]-1] \n] {
    if {[regexp -nocase {^\.option\s} $line] && $options ne "as-is"} {
        if {$header} {
            set header 0
            lappend circuit $line ".option method=gear reltol=1e-4"
        }
        continue
    }
    lappend circuit $line
}
set lines [split [string trim [string range $text [lindex $control 1]+1 [lindex $endc 0]-1]] \n]
set loops {}
set setup {}
set body {}
set after {}
set depth 0
foreach line $lines {
    if {[regexp {^\s*foreach\s+(\w+)\s+(.+)$} $line -> name values]} {
        if {$body ne ""} {
            puts stderr "the control section nests a loop after other lines"
            exit 1
        }
        lappend loops $name [regexp -all -inline {\S+} $values]
        incr depth
    } elseif {[regexp {^\s*end\s*$} $line]} {
        incr depth -1
    } elseif {[llength $loops] == 0} {
        lappend setup $line
    } elseif {$depth > 0} {
        lappend body $line
    } else {
        lappend after $line
    }
}
if {$depth != 0} {
    puts stderr "unbalanced loops in the control section"
    exit 1
}

# one deck a combination
file delete -force $folder
file mkdir $folder
set runs {}
set index 0
foreach combination [combinations $loops] {
    set run [file join $folder run_[incr index]]
    file mkdir $run
    file copy [file join $source cells.spice] $run
    set steps {}
    foreach line $body {
        foreach {name value} $combination {
            set line [string map [list "{\$$name}" $value "\$$name" $value] $line]
        }
        lappend steps $line
    }
    spill [file join $run run.sp] [join [concat $circuit [list .control] $setup $steps [list rusage .endc .end]] \n]\n
    lappend runs $run
}

set env(SPICE_USERINIT_DIR) $init
set env(PDK) ihp-sg13g2
set script [join [lmap run $runs {string cat "cd '$run' && ngspice -b run.sp > run.log 2>&1"}] \n]
spill [file join $folder runs.sh] $script\n
if {[catch {exec xargs -P $jobs -d \n -I COMMAND bash -c COMMAND < [file join $folder runs.sh]} problem]} {
    puts stderr "a reference run failed ($problem): see $folder/run_*/run.log"
    exit 1
}
set seconds 0.0
foreach run $runs {
    set log [slurp [file join $run run.log]]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log -> analysis] || [regexp -line {^(Error|.*simulation\(s\) aborted)} $log]} {
        puts stderr "no complete run in $run/run.log"
        exit 1
    }
    set seconds [expr {$seconds + $analysis}]
    foreach wave [glob -nocomplain -directory $run *.txt] {
        file copy -force $wave $folder
    }
}

# both sets of waveforms through the bench's post script
if {![regexp {bash -e -o pipefail -c '(.*)'} [slurp [file join $source post.log.cmd]] -> post]} {
    puts stderr "no post command in [file join $source post.log.cmd]"
    exit 1
}
regexp {\.param vdd=(\S+)} $text -> env(SIGNOFF_VDD)
cd $root
if {$options eq "as-is"} {
    set env(SIGNOFF_DIR) $folder
    if {[catch {exec bash -e -o pipefail -c $post} output]} {
        puts stderr "the post script failed: $output"
        exit 1
    }
    puts $output
    puts [format "candidate rerun: %d runs, %.0f ngspice analysis seconds" [llength $runs] $seconds]
    exit 0
}
foreach which {candidate reference} where [list $source $folder] {
    set env(SIGNOFF_DIR) $where
    if {[catch {exec bash -e -o pipefail -c $post} output]} {
        puts stderr "the post script failed on the $which: $output"
        exit 1
    }
    set found($which) [figures $output]
}
puts "| figure | candidate | reference | difference |"
puts "|---|---|---|---|"
foreach name [dict keys $found(reference)] {
    set a [dict get $found(candidate) $name]
    set b [dict get $found(reference) $name]
    puts [format "| %s | %.4g | %.4g | %+.3f |" $name $a $b [expr {$a - $b}]]
}
puts [format "reference: %d runs, %.0f ngspice analysis seconds" [llength $runs] $seconds]
