# Writes the crossed-corner page from the `signoff sim signoff/crossed.toml`
# runs of `make crossed`: every row of that configuration at every place it ran.
#   tclsh tools/crossed_table.tcl signoff/crossed.toml COMMIT_FILE BENCH... > doc/crossed_corners.rst
# COMMIT_FILE holds the commit that the runs started from.
# A bench without its values.csv, or a row with no value, fails the page.

source [file join [file dirname [file normalize [info script]]] .. tcl config.tcl]

lassign $argv config commit_file
set benches [lrange $argv 2 end]
if {[llength $benches] == 0 || ![file readable $config] || ![file readable $commit_file]} {
    puts stderr "usage: tclsh tools/crossed_table.tcl signoff/crossed.toml COMMIT_FILE BENCH..."
    exit 2
}
set commit [string trim [slurp $commit_file]]
set name [file rootname [file tail $config]]

set corners {}
foreach table [tables [slurp $config] corner] {
    set corner [string trim [key $table name] \"]
    set process [string trim [key $table process] \"]
    set passives [string trim [key $table res \"typ\"] \"]
    set text "$process, [key $table vdd] V, [key $table temp] C, $passives passives"
    if {[regexp {flo\s*=\s*([-\d.e]+)} [key $table params] -> flo]} {
        append text [format ", LO %.1f MHz" [expr {$flo / 1e6}]]
    }
    dict set corners $corner $text
}

set newest 0
set values {}
foreach bench $benches {
    set path [file join build signoff $name.sim.$bench spec values.csv]
    if {![file readable $path]} {
        puts stderr "no $path: run signoff sim $config $bench first"
        exit 1
    }
    set newest [expr {max($newest, [file mtime $path])}]
    if {[catch {run_values $path} found]} {
        puts stderr $found
        exit 1
    }
    lappend values {*}$found
}

# one table a bench: its places down, its rows across, each value with its status
set missed 0
set sections {}
foreach table [tables [slurp $config] spec] {
    set row [string trim [key $table name] \"]
    set figure [string trim [key $table figure] \"]
    set bench [lindex [split $figure .] 0]
    if {$bench ni $benches} {
        continue
    }
    set low [key $table min]
    set high [key $table max]
    set stretch [expr {[key $table stretch] eq "true"}]
    set limit [string trim "[expr {$low ne "" ? "at least $low" : ""}] [expr {$high ne "" ? "at most $high" : ""}]"]
    set title "$row ([string trim [key $table unit] \"], $limit[expr {$stretch ? ", stretch" : ""}])"
    dict lappend sections $bench $row
    set heading($row) $title
    set count 0
    foreach value $values {
        lassign $value which where number
        if {$which ne $row} {
            continue
        }
        incr count
        set met [expr {($low eq "" || $number >= $low) && ($high eq "" || $number <= $high)}]
        set text [format %.4g $number]
        if {!$met} {
            append text [expr {$stretch ? " (missed, gates nothing)" : " (missed)"}]
            if {!$stretch} {
                incr missed
            }
        }
        set cell($row,[lindex $where 0]) $text
        set placed([lindex $where 0]) 1
    }
    if {$count == 0} {
        puts stderr "row $row has no value in the runs of [join $benches {, }]"
        exit 1
    }
}

puts "Crossed corners"
puts "==============="
puts ""
puts "Written by tools/crossed_table.tcl from the \`signoff sim signoff/crossed.toml\`"
puts "runs (the commands of \`make crossed\`), the last of which ended"
puts "[clock format $newest -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on commit $commit, on the schematic, with no mismatch."
puts "The benches are each block's shortest (phases, stability, noise and"
puts "conversion) at the crossings of process, supply, temperature and passives that"
puts "the specification's ranges allow, and the conversion, phases and noise at the"
puts "band edges (LO at 925.2 and 959.8 MHz) at typ and fast_hot. The corners signed"
puts "off in CI are typ, slow_cold, slow_hot and fast_hot, and stay as they are."
puts ""
puts "Places:"
puts ""
dict for {corner text} $corners {
    if {[info exists placed($corner)]} {
        puts "- $corner: $text"
    }
}
puts ""
foreach bench $benches {
    if {![dict exists $sections $bench]} {
        continue
    }
    set rows [dict get $sections $bench]
    puts $bench
    puts [string repeat - [string length $bench]]
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - place"
    foreach row $rows {
        puts "     - $heading($row)"
    }
    dict for {corner text} $corners {
        set any 0
        foreach row $rows {
            if {[info exists cell($row,$corner)]} {
                set any 1
            }
        }
        if {!$any} {
            continue
        }
        puts "   * - $corner"
        foreach row $rows {
            puts "     - [expr {[info exists cell($row,$corner)] ? $cell($row,$corner) : "not run"}]"
        }
    }
    puts ""
}
if {$missed} {
    puts "$missed binding values miss their limits."
} else {
    puts "Every binding value meets its limit."
}
