# reading the signoff configurations and run tables: only the flat keys of
# [[corner]], [[bench]] and [[spec]] tables, which is all the tools here need

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the tables of one kind, as the text of each
proc tables {text kind} {
    set found {}
    set starts [regexp -all -inline -indices "\\\[\\\[$kind\\\]\\\]" $text]
    foreach block $starts {
        set rest [string range $text [lindex $block 1]+1 end]
        set next [string first {[[} $rest]
        lappend found [expr {$next >= 0 ? [string range $rest 0 $next-1] : $rest}]
    }
    return $found
}

proc key {table name {default ""}} {
    if {[regexp "(?n)^$name\\s*=\\s*(.+?)\\s*$" $table -> value]} {
        return $value
    }
    return $default
}

proc words {value} {
    regexp -all -inline {[-\w.]+} $value
}

# a run's values.csv as a list of {row where value}, every value a finite number
proc run_values {path} {
    set channel [open $path r]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} {
        close $channel
        error "$path: unexpected header '$header'"
    }
    set found {}
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            close $channel
            error "$path: '$line' holds no finite number"
        }
        lappend found [list $row $where $value]
    }
    close $channel
    return $found
}
