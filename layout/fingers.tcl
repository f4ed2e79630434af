# Merge the fingers of extracted MOS devices

# Magic writes one device per finger, which makes every operating point of the receiver ten times
# slower. Fingers on the same gate, bulk, channel length and pair of source and drain nets are one
# device again here, with their widths, junction areas and perimeters summed on each net.

proc si {value} {
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix]} {
        error "fingers: cannot read the value '$value'"
    }
    return [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]}]
}

proc add {dictionary key value} {
    dict set dictionary $key [expr {([dict exists $dictionary $key] ? [dict get $dictionary $key] : 0.0) + $value}]
    return $dictionary
}

lassign $argv input output
set handle [open $input r]
set lines [split [read $handle] \n]
close $handle

# Group the fingers
set groups {}
set fingers 0
set out {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp -nocase {^sg13_lv_[np]mos$} [lindex $words 5]]} {
        lappend out $line
        continue
    }
    lassign [lrange $words 1 5] drain gate source bulk model
    set params {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] name value
        dict set params [string tolower $name] $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $params $name]} {
            error "fingers: $input gives [lindex $words 0] no $name"
        }
    }
    set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $params l]]
    if {![dict exists $groups $key]} {
        lappend out [list merged $key]
        dict set groups $key {count 0 w 0.0 area {} perimeter {}}
    }
    set group [dict get $groups $key]
    dict incr group count
    dict set group w [expr {[dict get $group w] + [si [dict get $params w]]}]
    dict set group area [add [dict get $group area] $drain [si [dict get $params ad]]]
    dict set group area [add [dict get $group area] $source [si [dict get $params as]]]
    dict set group perimeter [add [dict get $group perimeter] $drain [si [dict get $params pd]]]
    dict set group perimeter [add [dict get $group perimeter] $source [si [dict get $params ps]]]
    dict set groups $key $group
    incr fingers
}

# Write each merged device where its first finger stood
set handle [open $output w]
puts $handle "* [file tail $input] with its MOS fingers merged by layout/fingers.tcl"
set index 0
foreach line $out {
    if {[lindex $line 0] ne "merged" || [llength $line] != 2} {
        puts $handle $line
        continue
    }
    set key [lindex $line 1]
    lassign $key model gate bulk ends length
    lassign $ends drain source
    set group [dict get $groups $key]
    set area [dict get $group area]
    set perimeter [dict get $group perimeter]
    puts $handle [format "Xm%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
        [incr index] $drain $gate $source $bulk $model [expr {[dict get $group w] * 1e6}] $length [dict get $group count] \
        [expr {[dict get $area $drain] * 1e12}] [expr {[dict get $area $source] * 1e12}] \
        [expr {[dict get $perimeter $drain] * 1e6}] [expr {[dict get $perimeter $source] * 1e6}]]
}
close $handle
puts "fingers: $fingers fingers merged into $index devices"
