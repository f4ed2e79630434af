# Run record tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc runs.tcl]

set one [string repeat 1 40]
set two [string repeat 2 40]

# Write a record or an output with a given time
proc fabricate {name text seconds} {
    set path [makeFile $text $name]
    file mtime $path $seconds
    return $path
}

proc record_of {commit dirty seconds} {
    return [dict create commit $commit dirty $dirty time $seconds]
}

# Reading a record
test runs-read-1 {a clean record reads back its commit and state} -body {
    set record [runs::read_record [fabricate clean.txt "commit $one\ntree clean" 1000]]
    list [dict get $record commit] [dict get $record dirty] [dict get $record time]
} -result [list $one 0 1000]

test runs-read-2 {a dirty record is read as dirty} -body {
    dict get [runs::read_record [fabricate dirty.txt "commit $two\ntree dirty" 1000]] dirty
} -result 1

test runs-read-3 {a missing record fails} -body {
    runs::read_record [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {cannot read the commit record *absent.txt}

foreach {name text} [list \
    short "commit [string range $one 0 11]\ntree clean" \
    upper "commit [string toupper [string repeat ab 20]]\ntree clean" \
    state "commit $one\ntree unknown" \
    extra "commit $one\ntree clean\ncommit $two" \
    order "tree clean\ncommit $one" \
    empty ""] {
    test runs-read-garbled-$name "a garbled record ($name) fails" -body {
        runs::read_record [fabricate garbled_$name.txt $text 1000]
    } -returnCodes error -match glob -result {*is no commit record*}
}

# Judging a run against the checkout and the sign-off report
set head [dict create commit $one dirty 0]
set report [dict create time 2000 words "the report"]

test runs-check-1 {a clean run of the checked-out commit after the report passes} -body {
    runs::check "codes run" [record_of $one 0 2001] $head 0 $report
} -result ""

test runs-check-2 {a run of another commit fails, naming both} -body {
    runs::check "codes run" [record_of $two 0 2001] $head 0 $report
} -returnCodes error -result "the codes run was made from commit [string range $two 0 11], but [string range $one 0 11] is checked out"

test runs-check-3 {the checked-out commit differing from the run's fails as well} -body {
    runs::check "codes run" [record_of $one 0 2001] [dict create commit $two dirty 0] 0 $report
} -returnCodes error -match glob -result "*made from commit [string range $one 0 11], but [string range $two 0 11] is checked out"

test runs-check-4 {a run started before the report fails} -body {
    runs::check "codes run" [record_of $one 0 1999] $head 0 $report
} -returnCodes error -match glob -result {the codes run started at *, before the report was written at *}

test runs-check-5 {a report older than the run is no objection} -body {
    runs::check "codes run" [record_of $one 0 2000] $head 0 [dict create time 1999 words "the report"]
} -result ""

test runs-check-6 {a run with nothing to follow is judged on its commit alone} -body {
    runs::check "sign-off runs" [record_of $one 0 5] $head 0 {}
} -result ""

test runs-check-7 {a run of a dirty tree fails unless allowed} -body {
    runs::check "codes run" [record_of $one 1 2001] $head 0 $report
} -returnCodes error -match glob -result {*uncommitted changes*DATASHEET_ALLOW_DIRTY=1*}

test runs-check-8 {an allowed dirty run passes with a notice} -body {
    runs::check "codes run" [record_of $one 1 2001] $head 1 $report
} -result "the codes run was made from a dirty tree of commit [string range $one 0 11]"

test runs-check-9 {allowing a dirty tree does not admit another commit} -body {
    runs::check "codes run" [record_of $two 1 2001] $head 1 $report
} -returnCodes error -match glob -result {*made from commit*}

# Outputs left from an earlier run
test runs-outputs-1 {outputs written after the record pass} -body {
    runs::check_outputs "codes run" [record_of $one 0 3000] [list [fabricate late.log x 3000] [fabricate later.log x 3100]]
} -result ""

test runs-outputs-2 {an output older than the record fails, in either place of the list} -body {
    set early [fabricate early.log x 2999]
    set late [fabricate late.log x 3100]
    list [catch {runs::check_outputs "codes run" [record_of $one 0 3000] [list $early $late]}] \
        [catch {runs::check_outputs "codes run" [record_of $one 0 3000] [list $late $early]}]
} -result {1 1}

test runs-outputs-3 {a missing output fails} -body {
    runs::check_outputs "codes run" [record_of $one 0 3000] [list [file join [temporaryDirectory] none.log]]
} -returnCodes error -match glob -result {the codes run wrote no *none.log}

# The project's own checkout
test runs-head-1 {a record of the checkout reads back as the checkout} -body {
    set path [makeFile "" head.txt]
    set head [runs::record $root $path]
    set record [runs::read_record $path]
    expr {[dict get $record commit] eq [dict get $head commit] && [dict get $record dirty] == [dict get $head dirty]
        && [regexp {^[0-9a-f]{40}$} [dict get $head commit]]}
} -result 1

test runs-shown-1 {the table marks a dirty run} -body {
    list [runs::shown [record_of $one 0 1]] [runs::shown [record_of $one 1 1]]
} -result [list 111111111111 "111111111111 (dirty tree)"]

cleanupTests
