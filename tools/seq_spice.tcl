# tclsh tools/seq_spice.tcl MAPPED.blif OUTPUT.spice

lassign $argv mapped_path output_path
set top kislo_seq
set ports {refclk en bias_en tia_en lo_en ready}
set supplies {VDD VSS}
set cell_root [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# pins of every kit subcircuit, continuation lines joined
proc subcircuit_pins {path} {
    set text [regsub -all {\n\+} [read_text $path] { }]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set found $name [regexp -all -inline {\S+} [regsub -all {\S+\s*=\s*\S+} $rest {}]]
        }
    }
    return $found
}

# port order and inputs of every kit cell in its Verilog model
proc verilog_cells {path} {
    set found {}
    foreach body [split [string map {endmodule \x01} [read_text $path]] \x01] {
        if {![regexp {module\s+(\w+)\s*\(([^)]*)\)} $body -> name list]} {
            continue
        }
        set inputs {}
        foreach {declaration names} [regexp -all -inline {\minput\s+([^;]*);} $body] {
            lappend inputs {*}[regexp -all -inline {\w+} $names]
        }
        dict set found $name [dict create order [regexp -all -inline {\w+} $list] inputs $inputs]
    }
    return $found
}

set spice_pins [subcircuit_pins [file join $cell_root spice sg13g2_stdcell.spice]]
set models [verilog_cells [file join $cell_root verilog sg13g2_stdcell.v]]

# blif from yosys, one cell a line
set cells {}
set seen_ports {}
foreach line [split [regsub -all {\\\n} [read_text $mapped_path] { }] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        .model {
            if {[lindex $words 1] ne $top} {
                error "$mapped_path holds model [lindex $words 1], not $top"
            }
        }
        .inputs - .outputs {
            lappend seen_ports {*}[lrange $words 1 end]
        }
        .subckt {
            lappend cells [list [lindex $words 1] [lrange $words 2 end] {}]
        }
        .cname {
            lset cells end 2 [lindex $words 1]
        }
        .end - {} {}
        default {
            if {![string match #* [lindex $words 0]]} {
                error "$mapped_path: '$line' is not a kit cell; every net must be driven by one"
            }
        }
    }
}
if {[lsort $seen_ports] ne [lsort $ports]} {
    error "$top has the ports $seen_ports, the subcircuit needs $ports"
}
if {[llength $cells] == 0} {
    error "$mapped_path holds no cells"
}

# net names: ports and plain signal names kept, the rest numbered
set names {}
foreach port $ports {
    dict set names $port $port
}
proc net_name {net} {
    if {[dict exists $::names $net]} {
        return [dict get $::names $net]
    }
    if {[regexp {^\$(false|true|undef)$} $net]} {
        error "constant $net left on a cell pin; tie cells must drive every constant"
    }
    if {[regexp {^([a-z]\w*)\[(\d+)\]$} $net -> base index]} {
        set name ${base}_$index
    } elseif {[regexp {^[a-z]\w*$} $net]} {
        set name $net
    } else {
        set name n[dict size $::names]
    }
    dict set ::names $net $name
    return $name
}

# instances in the kit subcircuit's pin order, every cell checked
set lines {}
set used {}
set number 0
foreach cell $cells {
    lassign $cell type connections instance
    incr number
    if {![dict exists $spice_pins $type]} {
        error "cell $type has no subcircuit in the kit netlist"
    }
    set order [dict get $spice_pins $type]
    set signal_pins [lrange $order 0 end-2]
    if {[lrange $order end-1 end] ne $supplies} {
        error "$type does not end its subcircuit pins with $supplies: $order"
    }
    if {![dict exists $models $type] || [dict get $models $type order] ne $signal_pins} {
        error "$type pins differ between the kit netlist ($order) and its Verilog model"
    }
    set pins {}
    foreach connection $connections {
        if {![regexp {^([^=]+)=(.+)$} $connection -> pin net] || $pin ni $signal_pins || [dict exists $pins $pin]} {
            error "$type instance $number: '$connection' does not match the subcircuit pins $order"
        }
        dict set pins $pin $net
    }
    set nets {}
    foreach pin $signal_pins {
        if {[dict exists $pins $pin]} {
            lappend nets [net_name [dict get $pins $pin]]
        } elseif {$pin in [dict get $models $type inputs]} {
            error "$type instance $number leaves its input $pin open"
        } else {
            lappend nets [net_name open$number$pin]
        }
    }
    set label [expr {[regexp {^[a-z]\w*$} $instance] ? "x$instance" : "x$number"}]
    lappend lines "$label [join $nets] vdd vss $type"
    dict incr used $type
}

set channel [open $output_path.new w]
puts $channel "* $top mapped onto the sg13g2 standard cells"
foreach type [lsort [dict keys $used]] {
    puts $channel "* [dict get $used $type] $type"
}
puts $channel ""
puts $channel ".subckt $top [join $ports] vdd vss"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $top"
close $channel
file rename -force $output_path.new $output_path
