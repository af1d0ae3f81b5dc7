# Writes the page of every mismatch sample's supply figure from a
# `signoff sim signoff/kislo.toml supply --samples N` run, one table a corner.
#   tclsh tools/supply_table.tcl SPEC_FOLDER COMMIT_FILE SAMPLES CORNER... > doc/supply_mismatch.rst
# COMMIT_FILE holds the commit that the run started from.
# A sample without its three figures fails the page, so no sample is left out.

source [file join [file dirname [file normalize [info script]]] .. tcl config.tcl]

set limit -35.0
lassign $argv folder commit_file samples
set corners [lrange $argv 3 end]
if {[llength $corners] == 0 || ![string is integer -strict $samples] || ![file isdirectory $folder] || ![file readable $commit_file]} {
    puts stderr "usage: tclsh tools/supply_table.tcl build/signoff/kislo.sim.supply/spec/supply COMMIT_FILE SAMPLES CORNER..."
    exit 2
}

proc figures {path} {
    set text [slurp $path]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(ripple_\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: $name reads $value"
            }
            dict set found $name $value
        }
    }
    return $found
}

set newest 0
set rows {}
set misses 0
foreach corner $corners {
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder ${corner}_sample_$sample post.log]
        if {![file readable $log]} {
            puts stderr "no figures for $corner sample $sample ($log)"
            exit 1
        }
        set newest [expr {max($newest, [file mtime $log])}]
        set found [figures $log]
        foreach name {ripple_i_db ripple_q_db ripple_db} {
            if {![dict exists $found $name]} {
                puts stderr "$log has no $name"
                exit 1
            }
        }
        set worst [dict get $found ripple_db]
        set status [expr {$worst <= $limit ? "met" : "missed"}]
        if {$status eq "missed"} {
            incr misses
        }
        dict lappend rows $corner [list $sample [dict get $found ripple_i_db] [dict get $found ripple_q_db] $worst $status]
    }
}

puts "Supply rejection with mismatch"
puts "=============================="
puts ""
puts "Written by tools/supply_table.tcl from the \`signoff sim signoff/kislo.toml supply\`"
puts "run (the command of \`make supply-mismatch\`), which ended"
puts "[clock format $newest -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on commit [string trim [slurp $commit_file]], on the schematic."
puts "Each sample is one draw of the kit's mismatch models with the fixed seed that"
puts "signoff gives its number."
puts "The figure is the 10 MHz tone at the differential output against the tone on"
puts "vdd, and the limit is $limit dB on I and on Q."
puts ""
foreach corner $corners {
    set values [lmap row [dict get $rows $corner] {lindex $row 3}]
    set title "$corner, worst [format %.1f [tcl::mathfunc::max {*}$values]] dB"
    puts $title
    puts [string repeat - [string length $title]]
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - sample"
    puts "     - I (dB)"
    puts "     - Q (dB)"
    puts "     - worse (dB)"
    puts "     - status"
    foreach row [dict get $rows $corner] {
        lassign $row sample i q worst status
        puts "   * - $sample"
        puts "     - [format %.1f $i]"
        puts "     - [format %.1f $q]"
        puts "     - [format %.1f $worst]"
        puts "     - $status"
    }
    puts ""
}
if {$misses} {
    puts "$misses samples miss the limit."
} else {
    puts "Every sample meets the limit."
}
