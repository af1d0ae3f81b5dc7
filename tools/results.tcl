# Prints the results table of the datasheet from sign-off runs' values.csv files:
# one line a row of the limits, one column a corner, the worst sample where
# a row has mismatch samples.

set limits [lindex $argv 0]
set sources [lrange $argv 1 end]
if {[llength $argv] < 2 || ![file readable $limits]} {
    puts stderr "usage: tclsh tools/results.tcl LIMITS.toml VALUES.csv ..."
    exit 2
}

# rows and bounds from the limits file
set channel [open $limits r]
set text [read $channel]
close $channel
set rows {}
foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
    set start [lindex $block 1]
    set rest [string range $text $start end]
    set next [string first {[[} $rest 2]
    if {$next > 0} {
        set rest [string range $rest 0 $next-1]
    }
    regexp {name = "([^"]+)"} $rest -> name
    set bound ""
    if {[regexp {(?n)^min = (\S+)} $rest -> low]} {
        set bound "at least $low"
    }
    if {[regexp {(?n)^max = (\S+)} $rest -> high]} {
        set bound [expr {$bound eq "" ? "at most $high" : "$bound, at most $high"}]
    }
    set unit ""
    regexp {unit = "([^"]*)"} $rest -> unit
    set stretch [regexp {stretch = true} $rest]
    lappend rows [list $name $bound $unit $stretch]
}

# values by row and corner; samples and conditions fold into their corner
set corners {typ slow_cold slow_hot fast_hot}
array set found {}
array set view {}
foreach values $sources {
    if {![file readable $values]} {
        puts stderr "no values file $values"
        exit 1
    }
    set channel [open $values r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        puts stderr "$values: unexpected header $header"
        exit 1
    }
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value unit netlist
        if {![string is double -strict $value]} {
            puts stderr "$values: '$line' has no number"
            exit 1
        }
        set corner [lindex [split $where " "] 0]
        lappend found($row,$corner) $value
        set view($row) $netlist
    }
    close $channel
}

proc worst {values bound} {
    if {[string match "at least*" $bound]} {
        return [tcl::mathfunc::min {*}$values]
    }
    return [tcl::mathfunc::max {*}$values]
}

puts "| row | limit | [join $corners { | }] | unit | view |"
puts "|---|---|[string repeat ---| [llength $corners]]---|---|"
foreach entry $rows {
    lassign $entry name bound unit stretch
    set cells {}
    set any 0
    foreach corner $corners {
        if {[info exists found($name,$corner)]} {
            lappend cells [format %.4g [worst $found($name,$corner) $bound]]
            set any 1
        } else {
            lappend cells "not run"
        }
    }
    set label [expr {$stretch ? "$name (stretch)" : $name}]
    set shown [expr {$any ? $view($name) : "no bench yet"}]
    puts "| $label | $bound | [join $cells { | }] | $unit | $shown |"
}
