# Fails when a sign-off run's values.csv lacks a row that the limits ask for at
# one of its corners, conditions or mismatch samples, or holds a value that is no
# number. Kind models checks none of these. Rows that signoff/pending lists as
# having no bench yet, and stretch rows, are skipped and named.

lassign $argv limits config pending values
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/values_check.tcl LIMITS.toml CONFIG.toml PENDING VALUES.csv"
    exit 2
}
foreach path [list $limits $config $pending $values] {
    if {![file readable $path]} {
        puts stderr "no file $path"
        exit 1
    }
}

source [file join [file dirname [file normalize [info script]]] .. tcl config.tcl]

set corners {}
foreach table [tables [slurp $limits] corner] {
    lappend corners [string trim [key $table name] \"]
}
set benches {}
foreach table [tables [slurp $config] bench] {
    lappend benches [string trim [key $table name] \"]
}
set unbuilt {}
set configuration [file rootname [file tail $config]]
foreach line [split [slurp $pending] \n] {
    if {[regexp {^([^:\s]+):spec:(\S+)\s} $line -> owner row] && $owner eq $configuration} {
        lappend unbuilt $row
    }
}

# values by row and where
if {[catch {run_values $values} found]} {
    puts stderr $found
    exit 1
}
set count [llength $found]
foreach value $found {
    lassign $value row where
    lappend seen($row) $where
}

set missing {}
set skipped {}
set stretched {}
set checked 0
foreach table [tables [slurp $limits] spec] {
    set name [string trim [key $table name] \"]
    set bench [lindex [split [string trim [key $table figure] \"] .] 0]
    if {$bench ni $benches} {
        if {$name in $unbuilt} {
            lappend skipped $name
            continue
        }
        lappend missing "$name: its bench $bench is neither configured nor pending"
        continue
    }
    if {[key $table stretch] eq "true"} {
        lappend stretched $name
        continue
    }
    set wanted [words [key $table corners]]
    if {$wanted eq ""} {
        set wanted $corners
    }
    set samples [key $table samples 0]
    set temps {}
    if {[regexp {temp\s*=\s*(\[[^\]]*\]|[-\d.]+)} [key $table at] -> temp]} {
        set temps [words $temp]
    }
    foreach corner $wanted {
        set places [expr {$temps eq "" ? [list $corner] : [lmap temp $temps {string cat "$corner temp=" $temp}]}]
        foreach place $places {
            set have [expr {[info exists seen($name)] ? $seen($name) : {}}]
            if {$samples > 0} {
                set found [llength [lsearch -all -glob $have "$place sample *"]]
                if {$found < $samples} {
                    lappend missing "$name at $place: $found of $samples mismatch samples"
                }
            } elseif {$place ni $have} {
                lappend missing "$name at $place"
            }
            incr checked
        }
    }
}

puts "values.csv: $count values, $checked row places checked"
if {$skipped ne ""} {
    puts "skipped, no bench yet (signoff/pending): [join $skipped {, }]"
}
if {$stretched ne ""} {
    puts "not checked, stretch rows that gate nothing: [join $stretched {, }]"
}
if {$missing ne ""} {
    puts "missing from $values:"
    foreach line $missing {
        puts "  $line"
    }
    exit 1
}
