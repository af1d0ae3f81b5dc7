# Prints the time of each bench at each corner from a sign-off run's folders,
# as ngspice's own elapsed time of each one-thread run, in minutes. Mismatch
# samples and temperatures of one corner are listed apart.

set folder [lindex $argv 0]
if {[llength $argv] != 1 || ![file isdirectory $folder]} {
    puts stderr "usage: tclsh tools/bench_times.tcl build/signoff/kislo/spec"
    exit 2
}

set corners {typ slow_cold slow_hot fast_hot}
set benches [lsort [glob -nocomplain -directory $folder -type d *]]
if {[llength $benches] == 0} {
    puts stderr "$folder holds no bench folders"
    exit 1
}
puts "| bench | [join $corners { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
foreach bench $benches {
    set cells {}
    foreach corner $corners {
        set times {}
        foreach run [lsort [glob -nocomplain -directory $bench -type d ${corner}*]] {
            set tail [file tail $run]
            if {$tail ne $corner && ![string match "${corner}_*" $tail]} {
                continue
            }
            set log [file join $run run.log]
            if {![file readable $log]} {
                continue
            }
            set channel [open $log r]
            set text [read $channel]
            close $channel
            if {[regexp {Total elapsed time \(seconds\) = (\S+)} $text -> seconds]} {
                lappend times [format %.1f [expr {$seconds / 60.0}]]
            }
        }
        lappend cells [expr {[llength $times] ? [join $times { + }] : "-"}]
    }
    puts "| [file tail $bench] | [join $cells { | }] |"
}
