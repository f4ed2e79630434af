# Receiver at typical with live progress

set benches $argv
set out build/signoff/typical

# Start every bench at tt in one signoff run, which shares the cores between them
set command [list signoff sim signoff/tiara.toml {*}$benches --corner tt --samples 0 --out $out]
puts "typical: [join $command]"
set pipe [open |[concat $command [list 2>@1]] r]
fconfigure $pipe -blocking 0 -buffering line

# Echo each bench's progress lines as its command log grows, then signoff's table
set shown {}
proc echo_progress {} {
    global out shown
    foreach log [lsort [glob -nocomplain -directory $out spec/*/tt/command.log]] {
        set bench [lindex [file split $log] end-2]
        set handle [open $log r]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
        set done [expr {[dict exists $shown $log] ? [dict get $shown $log] : 0}]
        foreach line [lrange $lines $done end] {
            puts "$bench: $line"
        }
        dict set shown $log [llength $lines]
    }
}
set report {}
while {1} {
    append report [read $pipe]
    echo_progress
    if {[eof $pipe]} break
    after 2000
}
fconfigure $pipe -blocking 1
set status [catch {close $pipe} message]
echo_progress
puts $report
if {$status} {
    puts stderr "typical: signoff sim failed: $message"
    exit 1
}
