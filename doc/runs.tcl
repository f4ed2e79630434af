# Commit records of the runs

namespace eval runs {
    # The datasheet's own outputs are left out of the tree's state, because writing them must not make
    # the next run of make datasheet foreign to the runs it reads
    variable generated {doc/datasheet.md doc/datasheet_*.png}
}

proc runs::stamp {seconds} {
    return [clock format $seconds -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1]
}

# Return the checked-out commit and whether a tracked file differs from it
proc runs::head {root} {
    variable generated
    if {[catch {exec -ignorestderr git -C $root rev-parse HEAD} commit]} {
        error "cannot read the commit of $root: $commit"
    }
    set excluded [lmap path $generated {string cat :! $path}]
    if {[catch {exec -ignorestderr git -C $root status --porcelain --untracked-files=no -- . {*}$excluded} changes]} {
        error "cannot read the state of the tree at $root: $changes"
    }
    return [dict create commit $commit dirty [expr {[string trim $changes] ne ""}]]
}

# Write the commit and the tree's state before a run starts
proc runs::record {root path} {
    set head [head $root]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "commit [dict get $head commit]"
    puts $handle "tree [expr {[dict get $head dirty] ? "dirty" : "clean"}]"
    close $handle
    return $head
}

# Return a record as a dict of commit, dirty and the time it was written
proc runs::read_record {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the commit record $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] != 2
        || ![regexp {^commit ([0-9a-f]{40})$} [lindex $lines 0] -> commit]
        || ![regexp {^tree (clean|dirty)$} [lindex $lines 1] -> state]} {
        error "$path is no commit record (a 'commit' line of 40 hex digits, then 'tree clean' or 'tree dirty')"
    }
    return [dict create commit $commit dirty [expr {$state eq "dirty"}] time [file mtime $path]]
}

# Refuse a run of another commit or tree, or one started before the time that it must follow;
# return a notice when a dirty tree is allowed
proc runs::check {name record head allow_dirty {after {}}} {
    set commit [dict get $record commit]
    if {$commit ne [dict get $head commit]} {
        error "the $name was made from commit [string range $commit 0 11], but [string range [dict get $head commit] 0 11] is checked out"
    }
    if {[dict size $after] && [dict get $record time] < [dict get $after time]} {
        error "the $name started at [stamp [dict get $record time]], before [dict get $after words] was written at [stamp [dict get $after time]]"
    }
    if {[dict get $record dirty]} {
        if {!$allow_dirty} {
            error "the $name was made from a tree with uncommitted changes to tracked files (DATASHEET_ALLOW_DIRTY=1 accepts it)"
        }
        return "the $name was made from a dirty tree of commit [string range $commit 0 11]"
    }
    return ""
}

# Refuse a run whose outputs are older than its record, so left from an earlier run
proc runs::check_outputs {name record paths} {
    foreach path $paths {
        if {![file exists $path]} {
            error "the $name wrote no $path"
        }
        if {[file mtime $path] < [dict get $record time]} {
            error "$path was written at [stamp [file mtime $path]], before the $name started at [stamp [dict get $record time]], so it is left from an earlier run"
        }
    }
}

# Return the commit of a record as the run table shows it
proc runs::shown {record} {
    set text [string range [dict get $record commit] 0 11]
    if {[dict get $record dirty]} {
        append text " (dirty tree)"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/runs.tcl record-file"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {runs::record $root [lindex $argv 0]} head]} {
        puts stderr "runs: $head"
        exit 1
    }
    puts "runs: [lindex $argv 0] names commit [string range [dict get $head commit] 0 11][expr {[dict get $head dirty] ? ", tree dirty" : ""}]"
}
