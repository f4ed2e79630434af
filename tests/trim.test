# Switch resistance, trim null and pulse level tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas trim.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build main and aux outputs of a sweep whose aux falls 3 % a code and equals main at a fractional code
#   The aux output carries a phase of its own, which only its in-phase part may count against.
proc sweep {null {phase_deg 20.0} {sign 1.0}} {
    set pi [expr {acos(-1.0)}]
    set main [list -700.0 80.0]
    set mains {}
    set auxes {}
    for {set code 0} {$code < 16} {incr code} {
        set scale [expr {$sign * pow(0.97, $code - $null) / cos($phase_deg * $pi / 180.0)}]
        set rotation [list [expr {cos($phase_deg * $pi / 180.0)}] [expr {sin($phase_deg * $pi / 180.0)}]]
        lappend mains $main
        lappend auxes [meas::cmul [list $scale 0.0] [meas::cmul $main $rotation]]
    }
    return [list $mains $auxes]
}

# Slope between two drive levels
test slope-1 {a resistor with an offset reads its own value, whichever level comes first} -body {
    set offset 3.2e-3
    set first [meas::slope_resistance 0.2e-3 [expr {0.2e-3 * 113.8 + $offset}] -0.2e-3 [expr {-0.2e-3 * 113.8 + $offset}]]
    set second [meas::slope_resistance -0.2e-3 [expr {-0.2e-3 * 113.8 + $offset}] 0.2e-3 [expr {0.2e-3 * 113.8 + $offset}]]
    list [near $first 113.8 1e-9] [near $second 113.8 1e-9]
} -result {1 1}

test slope-2 {a negative slope keeps its sign} -body {
    near [meas::slope_resistance 1e-3 -0.05 0.0 0.0] -50.0 1e-9
} -result 1

test slope-3 {equal drive levels fail} -body {
    meas::slope_resistance 0.2e-3 0.02 0.2e-3 0.03
} -returnCodes error -match glob -result {*two different drive levels*}

test slope-4 {a garbled voltage fails} -body {
    meas::slope_resistance 0.2e-3 nan -0.2e-3 0.03
} -returnCodes error -match glob -result {*not a number*}

# Null of the trim from main and aux outputs
test null-1 {a null between codes is found to a small fraction of a step} -body {
    lassign [sweep 6.4] mains auxes
    near [meas::null_code $mains $auxes] 6.4 0.02
} -result 1

test null-2 {the null follows the in-phase part of the aux output, not its magnitude} -body {
    lassign [sweep 3.7 35.0] mains auxes
    near [meas::null_code $mains $auxes] 3.7 0.02
} -result 1

test null-3 {a null on a code is that code} -body {
    lassign [sweep 9.0 0.0] mains auxes
    near [meas::null_code $mains $auxes] 9.0 1e-6
} -result 1

test null-4 {a null just past the last code is extended from the last step} -body {
    lassign [sweep 15.6] mains auxes
    near [meas::null_code $mains $auxes] 15.6 0.05
} -result 1

test null-5 {a null just below code 0 is extended from the first step} -body {
    lassign [sweep -0.5] mains auxes
    near [meas::null_code $mains $auxes] -0.5 0.05
} -result 1

test null-6 {an aux output of the wrong sign fails} -body {
    lassign [sweep 6.4 20.0 -1.0] mains auxes
    meas::null_code $mains $auxes
} -returnCodes error -match glob -result {*sign may be wrong*}

test null-7 {an aux output at half or twice the main's moves the null by many codes} -body {
    lassign [sweep 6.4] mains auxes
    set half [lmap aux $auxes {meas::cmul {0.5 0.0} $aux}]
    set twice [lmap aux $auxes {meas::cmul {2.0 0.0} $aux}]
    list [expr {abs([meas::null_code $mains $half] - 6.4) > 5}] [expr {abs([meas::null_code $mains $twice] - 6.4) > 5}]
} -result {1 1}

test null-8 {a garbled output fails} -body {
    lassign [sweep 6.4] mains auxes
    lset auxes 3 {nan 0.0}
    meas::null_code $mains $auxes
} -returnCodes error -match glob -result {*garbled*}

test null-9 {lists of unequal length fail} -body {
    lassign [sweep 6.4] mains auxes
    meas::null_code $mains [lrange $auxes 1 end]
} -returnCodes error -match glob -result {*as many of each*}

# On-level of a pulse train
test high-1 {the on-level of a 25 % pulse train is its high level} -body {
    set times {}
    set values {}
    for {set n 0} {$n < 400} {incr n} {
        lappend times [expr {$n * 5e-12}]
        lappend values [expr {($n % 200) < 50 ? 1.72 : 0.58}]
    }
    near [meas::high_level $times $values 0.0 2e-9] 1.72 1e-9
} -result 1

test high-2 {samples outside the window do not count} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11}
    set values {5 5 0 1 0 1 0 1 0 1 0 1}
    near [meas::high_level $times $values 2 12] 1.0 1e-9
} -result 1

test high-3 {a flat signal has no on-level} -body {
    meas::high_level {0 1 2 3 4 5 6 7 8 9} {0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6} 0 10
} -returnCodes error -match glob -result {*no pulses*}

test high-4 {a garbled sample fails} -body {
    meas::high_level {0 1 2 3 4 5 6 7 8 9} {0 1 0 1 x 1 0 1 0 1} 0 10
} -returnCodes error -match glob -result {*garbled*}

cleanupTests
