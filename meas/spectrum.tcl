# Waveform reading and single-bin DFT

namespace eval meas {
    variable pi [expr {acos(-1.0)}]
}

# Return 1 for a finite number, else 0
proc meas::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return 0
    }
    return 1
}

# Read whitespace-separated numeric columns, as ngspice wrdata writes them
proc meas::read_columns {path {ncols 0}} {
    if {![file readable $path]} {
        error "meas: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set columns {}
    set rows 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$ncols == 0} {
            set ncols [llength $fields]
        }
        if {[llength $fields] != $ncols} {
            error "meas: $path line [expr {$rows + 1}] has [llength $fields] fields, expected $ncols"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "meas: $path line [expr {$rows + 1}] holds a non-number '$field'"
            }
        }
        if {$rows == 0} {
            set columns [lrepeat $ncols {}]
        }
        for {set i 0} {$i < $ncols} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
        incr rows
    }
    if {$rows == 0} {
        error "meas: $path holds no data"
    }
    return $columns
}

# Return the complex amplitude {re im} of one frequency over a coherent window
proc meas::dft_bin {times values freq t0 t1} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "meas: time and value lists differ in length"
    }
    if {$t1 <= $t0} {
        error "meas: empty window $t0 to $t1"
    }
    set cycles [expr {$freq * ($t1 - $t0)}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        error "meas: $freq Hz is not coherent with a window of [expr {$t1 - $t0}] s"
    }

    # pick samples in [t0, t1) on a uniform grid
    set window {}
    set eps [expr {1e-9 * ($t1 - $t0)}]
    foreach t $times v $values {
        if {$t >= $t0 - $eps && $t < $t1 - $eps} {
            lappend window $t $v
        }
    }
    set count [expr {[llength $window] / 2}]
    if {$count < 8} {
        error "meas: only $count samples in the window"
    }
    set step [expr {($t1 - $t0) / $count}]
    set first [lindex $window 0]
    set last [lindex $window end-1]
    if {abs(($last - $first) - ($count - 1) * $step) > 0.01 * $step} {
        error "meas: samples in the window are not uniformly spaced (linearize first)"
    }

    set re 0.0
    set im 0.0
    foreach {t v} $window {
        set angle [expr {2.0 * $pi * $freq * ($t - $t0)}]
        set re [expr {$re + $v * cos($angle)}]
        set im [expr {$im - $v * sin($angle)}]
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

proc meas::mag {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc meas::phase_deg {z} {
    variable pi
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Wrap an angle into (-180, 180]
proc meas::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc meas::db20 {ratio} {
    if {$ratio <= 0} {
        error "meas: cannot take dB of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc meas::mean {values} {
    if {[llength $values] == 0} {
        error "meas: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Return the mean of the samples in [t0, t1)
proc meas::window_mean {times values t0 t1} {
    set picked {}
    foreach t $times v $values {
        if {$t >= $t0 && $t < $t1} {
            lappend picked $v
        }
    }
    return [mean $picked]
}

# Return the mean of the samples in [t0, t1) that lie above the middle of their range: the on-level
# of a pulse train sampled on a uniform grid
proc meas::high_level {times values t0 t1} {
    set picked {}
    foreach t $times v $values {
        if {$t >= $t0 && $t < $t1} {
            if {![finite $v]} {
                error "meas: garbled sample '$v' at $t s"
            }
            lappend picked $v
        }
    }
    if {[llength $picked] < 8} {
        error "meas: only [llength $picked] samples between $t0 and $t1 s"
    }
    set low [tcl::mathfunc::min {*}$picked]
    set high [tcl::mathfunc::max {*}$picked]
    if {$high - $low <= 1e-6 * max(1.0, abs($high))} {
        error "meas: no pulses between $t0 and $t1 s (the signal stays at $low)"
    }
    set middle [expr {($low + $high) / 2.0}]
    return [mean [lmap v $picked {expr {$v > $middle ? $v : [continue]}}]]
}

# Complex helpers on {re im} pairs
proc meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0} {
        error "meas: complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
}

proc meas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc meas::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc meas::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Return the smallest value and its key from a dict of figures
proc meas::worst_min {figures} {
    if {[dict size $figures] == 0} {
        error "meas: no figures to pick from"
    }
    set worst_key ""
    foreach {key value} $figures {
        if {![finite $value]} {
            error "meas: figure $key is not a number: '$value'"
        }
        if {$worst_key eq "" || $value < $worst_value} {
            set worst_key $key
            set worst_value $value
        }
    }
    return [list $worst_value $worst_key]
}

# Return the largest value and its key from a dict of figures
proc meas::worst_max {figures} {
    set negated {}
    foreach {key value} $figures {
        if {![finite $value]} {
            error "meas: figure $key is not a number: '$value'"
        }
        dict set negated $key [expr {-$value}]
    }
    lassign [worst_min $negated] value key
    return [list [expr {-$value}] $key]
}
