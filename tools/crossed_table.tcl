# Writes the crossed-corner page from the `signoff sim signoff/crossed.toml`
# runs of `make crossed`: every row of that configuration at every place it ran.
#   tclsh tools/crossed_table.tcl signoff/crossed.toml BENCH... > doc/crossed_corners.rst
# A bench without its values.csv, or a row with no value, fails the page.

source [file join [file dirname [file normalize [info script]]] .. tcl config.tcl]

set config [lindex $argv 0]
set benches [lrange $argv 1 end]
if {[llength $benches] == 0 || ![file readable $config]} {
    puts stderr "usage: tclsh tools/crossed_table.tcl signoff/crossed.toml BENCH..."
    exit 2
}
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

if {[catch {exec git rev-parse --short HEAD} commit]} {
    puts stderr "no git commit to name the run"
    exit 1
}

proc place {where corners} {
    set corner [lindex $where 0]
    return "$corner ([dict get $corners $corner])"
}

set missed 0
set lines {}
foreach table [tables [slurp $config] spec] {
    set row [string trim [key $table name] \"]
    set figure [string trim [key $table figure] \"]
    set unit [string trim [key $table unit] \"]
    set stretch [expr {[key $table stretch] eq "true"}]
    set low [key $table min]
    set high [key $table max]
    set bench [lindex [split $figure .] 0]
    if {$bench ni $benches} {
        continue
    }
    set limit [string trim "[expr {$low ne "" ? "at least $low" : ""}] [expr {$high ne "" ? "at most $high" : ""}]"]
    set count 0
    foreach value $values {
        lassign $value which where number
        if {$which ne $row} {
            continue
        }
        incr count
        set met [expr {($low eq "" || $number >= $low) && ($high eq "" || $number <= $high)}]
        if {$stretch} {
            set status [expr {$met ? "met (stretch)" : "missed (stretch, gates nothing)"}]
        } else {
            set status [expr {$met ? "met" : "missed"}]
            if {!$met} {
                incr missed
            }
        }
        lappend lines [list $row [place $where $corners] [format %.4g $number] "$limit $unit" $status]
    }
    if {$count == 0} {
        puts stderr "row $row has no value in the runs of [join $benches {, }]"
        exit 1
    }
}

puts "Crossed corners"
puts "==============="
puts ""
puts "Written by tools/crossed_table.tcl from the runs of \`make crossed\` that ended"
puts "[clock format $newest -format {%Y-%m-%d %H:%M} -gmt 1] UTC on commit $commit, on the schematic, with no mismatch."
puts "The benches are each block's shortest (phases, stability, noise and"
puts "conversion) at the crossings of process, supply, temperature and passives that"
puts "the specification's ranges allow, and the conversion, phases and noise at the"
puts "band edges (LO at 925.2 and 959.8 MHz) at typ and fast_hot. The corners signed"
puts "off in CI are typ, slow_cold, slow_hot and fast_hot, and stay as they are."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - row"
puts "     - where"
puts "     - value"
puts "     - limit"
puts "     - status"
foreach line $lines {
    lassign $line row where number limit status
    puts "   * - $row"
    puts "     - $where"
    puts "     - $number"
    puts "     - $limit"
    puts "     - $status"
}
puts ""
if {$missed} {
    puts "$missed binding values miss their limits."
} else {
    puts "Every binding value meets its limit."
}
