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

runAllTests
puts "tcltest: [dict get $totals Passed] passed, [dict get $totals Failed] failed"
exit [expr {[dict get $totals Failed] > 0 || [dict get $totals Total] == 0}]
