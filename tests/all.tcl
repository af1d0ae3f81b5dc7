package require tcltest

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tests.log]
file mkdir [file dirname $log]
file delete $log
set scratch [file join [pwd] build tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $log {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "no test summary was written"
    exit 1
}
# a test file that stops with an error counts as a failure
if {[string match "*Test files exiting with errors*" $text]} {
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
