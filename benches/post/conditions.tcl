# bench conditions, read from the includes that the decks use

set conditions_path [file join [file dirname [file normalize [info script]]] .. conditions.spice]

proc bench_conditions {} {
    parameters $::conditions_path
}

# plain-number .param lines of one include, as a dict
proc parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "[file tail $path]: $name = $value is not a plain number"
            }
            dict set found $name $value
        }
    }
    return $found
}
