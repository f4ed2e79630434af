# Oxide stress of MOS terminals over a transient

namespace eval meas {}

# Return the largest |VGS|, |VGD| and |VGB| over a set of MOS, as a dict of
# kind -> {value device time}
#   waves: dict of node -> values on the common time list; node 0 is ground
#   devices: list of {name drain gate source bulk}
proc meas::oxide_peaks {times waves devices} {
    if {[llength $devices] == 0} {
        error "meas: no devices to judge"
    }
    set count [llength $times]
    if {$count == 0} {
        error "meas: no samples"
    }
    dict set waves 0 [lrepeat $count 0.0]
    foreach device $devices {
        if {[llength $device] != 5} {
            error "meas: device '$device' is not {name drain gate source bulk}"
        }
        foreach node [lrange $device 1 4] {
            if {![dict exists $waves $node]} {
                error "meas: no waveform of node $node of [lindex $device 0]"
            }
            if {[llength [dict get $waves $node]] != $count} {
                error "meas: node $node has [llength [dict get $waves $node]] samples, expected $count"
            }
        }
    }

    # scan every terminal pair of every device
    set peaks {}
    foreach device $devices {
        lassign $device name drain gate source bulk
        foreach {kind other} [list vgs $source vgd $drain vgb $bulk] {
            set best -1.0
            set when ""
            foreach t $times g [dict get $waves $gate] v [dict get $waves $other] {
                if {![finite $g] || ![finite $v]} {
                    error "meas: non-number at $t s on $name"
                }
                set value [expr {abs($g - $v)}]
                if {$value > $best} {
                    set best $value
                    set when $t
                }
            }
            if {![dict exists $peaks $kind] || $best > [lindex [dict get $peaks $kind] 0]} {
                dict set peaks $kind [list $best $name $when]
            }
        }
    }
    return $peaks
}

# Return {high low} of the samples in [t0, t1)
proc meas::window_levels {times values t0 t1} {
    set high ""
    set low ""
    foreach t $times v $values {
        if {$t < $t0 || $t >= $t1} continue
        if {$high eq "" || $v > $high} {
            set high $v
        }
        if {$low eq "" || $v < $low} {
            set low $v
        }
    }
    if {$high eq ""} {
        error "meas: no samples in $t0 to $t1"
    }
    return [list $high $low]
}

# Return the largest change of the high or low level of a wave between two windows of one period
proc meas::level_drift {times values period early late} {
    lassign [window_levels $times $values $early [expr {$early + $period}]] high0 low0
    lassign [window_levels $times $values $late [expr {$late + $period}]] high1 low1
    return [expr {max(abs($high1 - $high0), abs($low1 - $low0))}]
}
