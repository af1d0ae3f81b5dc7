package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set repository [file normalize [file join $here ..]]

# signoff applies each planted fault to a copy, so a patch that no longer
# applies to the sources would only show at the end of a sign-off run
foreach patch [lsort [glob -directory [file join $here faults] *.patch]] {
    test patch-[file rootname [file tail $patch]] "[file tail $patch] applies to the sources" -body {
        exec patch --dry-run --batch -p1 -d $repository -i $patch
    } -match glob -result {checking file *}
}

cleanupTests
