# Test suite

package require tcltest
namespace import ::tcltest::*

set scratch [file join [pwd] build tests]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv

# Keep the counts that the last cleanup saw, because the final one clears them
set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tally {args} {
    foreach key {Total Passed Skipped Failed} {
        dict set ::totals $key $::tcltest::numTests($key)
    }
}
trace add execution ::tcltest::cleanupTests enter tally

# Note every test file that a Tcl error stops before its end
set stopped {}
proc note_stop {command code result operation} {
    set file [lindex $command end]
    if {$code == 1 && [string match *.test $file]} {
        lappend ::stopped [file tail $file]
    }
}
trace add execution ::source leave note_stop

runAllTests
puts "tcltest: [dict get $totals Passed] passed, [dict get $totals Failed] failed"

# A test file that stops on an error has run only part of its cases, which is a failure too
if {[llength $stopped] > 0} {
    puts "tcltest: stopped by an error: [join $stopped {, }]"
    exit 1
}
exit [expr {[dict get $totals Failed] > 0 || [dict get $totals Total] == 0}]
