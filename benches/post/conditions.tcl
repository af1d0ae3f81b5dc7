# bench conditions, read from the includes that the decks use

set conditions_path [file join [file dirname [file normalize [info script]]] .. conditions.spice]

# a signoff sim --at setting writes its .param lines into the run's deck, and
# they override the include's
proc bench_conditions {} {
    set found [parameters $::conditions_path]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set deck [file join $::env(SIGNOFF_DIR) run.sp]
        if {[file readable $deck]} {
            dict for {name value} [parameters $deck [dict keys $found]] {
                dict set found $name $value
            }
        }
    }
    derive $found
}

# single .param lines of one file, as a dict; a value is a plain number or an
# expression in braces over earlier names; with names, only those are read
proc parameters {path {names {}}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[llength $names] && $name ni $names} {
            continue
        }
        if {![string is double -strict $value] && ![regexp {^\{[^{}]+\}$} $value]} {
            error "[file tail $path]: $name = $value is neither a plain number nor an expression"
        }
        dict set found $name $value
    }
    return $found
}

# expressions evaluated in order over the names before them
proc derive {found} {
    set known {}
    dict for {name value} $found {
        if {[string is double -strict $value]} {
            dict set known $name $value
            continue
        }
        set formula [string range $value 1 end-1]
        foreach word [regexp -all -inline {\m[A-Za-z_]\w*} $formula] {
            if {![dict exists $known $word]} {
                error "$name = $value uses $word, which no earlier line sets"
            }
        }
        set formula [regsub -all {\m[A-Za-z_]\w*} $formula {[dict get $known &]}]
        dict set known $name [expr [subst $formula]]
    }
    return $known
}
