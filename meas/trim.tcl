# Switch resistance and the null of the RF2 trim

source [file join [file dirname [info script]] spectrum.tcl]

# Return the resistance as the slope of voltage against current between two drive levels
proc meas::slope_resistance {current_a voltage_a current_b voltage_b} {
    foreach value [list $current_a $voltage_a $current_b $voltage_b] {
        if {![finite $value]} {
            error "meas: drive level or voltage is not a number: '$value'"
        }
    }
    if {$current_a == $current_b} {
        error "meas: a slope needs two different drive levels (both $current_a A)"
    }
    return [expr {($voltage_a - $voltage_b) / ($current_a - $current_b)}]
}

# Return the fractional code at which the aux output of RB's signal equals the main output
#   mains, auxes: complex outputs {re im}, one per code from code 0 up. The combiner takes aux minus
#   main, so the null is where Re(aux/main) crosses 1. Beyond either end the last step is extended.
proc meas::null_code {mains auxes} {
    set count [llength $mains]
    if {$count < 2 || [llength $auxes] != $count} {
        error "meas: a null needs main and aux outputs at two codes at least, as many of each"
    }
    set excess {}
    foreach main $mains aux $auxes {
        foreach value [concat $main $aux] {
            if {![finite $value]} {
                error "meas: garbled output '$value' in the code sweep"
            }
        }
        if {[llength $main] != 2 || [llength $aux] != 2 || [mag $main] == 0} {
            error "meas: garbled output '$main' or '$aux' in the code sweep"
        }
        lappend excess [expr {[lindex [cdiv $aux $main] 0] - 1.0}]
    }

    # the crossing, or the end segment nearer to it
    set first [lindex $excess 0]
    set last [lindex $excess end]
    if {$first * $last > 0 && abs($first) > 1.0 && abs($last) > 1.0} {
        error "meas: aux and main outputs are nowhere alike over the codes; a sign may be wrong"
    }
    set segment [expr {abs($first) < abs($last) ? 0 : $count - 2}]
    for {set code 0} {$code < $count - 1} {incr code} {
        set here [lindex $excess $code]
        set next [lindex $excess [expr {$code + 1}]]
        if {$here == 0.0} {
            return [expr {double($code)}]
        }
        if {$here * $next < 0} {
            set segment $code
            break
        }
    }
    set here [lindex $excess $segment]
    set next [lindex $excess [expr {$segment + 1}]]
    if {$here == $next} {
        error "meas: the aux output does not change between codes $segment and [expr {$segment + 1}]"
    }
    return [expr {$segment + $here / ($here - $next)}]
}
