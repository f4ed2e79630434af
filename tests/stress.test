# Oxide stress tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas stress.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A gate pulse of 1.8 V from 0.7 V over a channel at 0.6 V, drain 0.65 V, bulk at ground
set times {0 1e-9 2e-9 3e-9 4e-9}
set waves [dict create \
    g {0.7 1.8 0.7 0.7 0.7} \
    d {0.65 0.65 0.65 0.65 0.65} \
    s {0.6 0.6 0.6 0.6 0.6}]

test stress-1 {a known pulse gives VGS, VGD and VGB with their time} -body {
    set peaks [meas::oxide_peaks $times $waves {{m1 d g s 0}}]
    lassign [dict get $peaks vgs] vgs name when
    list [near $vgs 1.2 1e-12] $name [near $when 1e-9 1e-18] \
        [near [lindex [dict get $peaks vgd] 0] 1.15 1e-12] \
        [near [lindex [dict get $peaks vgb] 0] 1.8 1e-12]
} -result {1 m1 1 1 1}

test stress-2 {drain and source swapped swap VGS and VGD} -body {
    set peaks [meas::oxide_peaks $times $waves {{m1 s g d 0}}]
    list [near [lindex [dict get $peaks vgs] 0] 1.15 1e-12] [near [lindex [dict get $peaks vgd] 0] 1.2 1e-12]
} -result {1 1}

test stress-3 {the worst of two devices is picked in either order} -body {
    set more [dict merge $waves [dict create h {0.7 0.7 0.7 2.0 0.7}]]
    set first [meas::oxide_peaks $times $more {{m1 d g s 0} {m2 d h s 0}}]
    set second [meas::oxide_peaks $times $more {{m2 d h s 0} {m1 d g s 0}}]
    list [lrange [dict get $first vgs] 0 1] [lrange [dict get $second vgs] 0 1] \
        [near [lindex [dict get $first vgs] 2] 3e-9 1e-18]
} -result {{1.4 m2} {1.4 m2} 1}

test stress-4 {a gate driven below its channel counts by its magnitude} -body {
    set low [dict create g {0.7 -1.2 0.7 0.7 0.7} d {0.6 0.6 0.6 0.6 0.6} s {0.6 0.6 0.6 0.6 0.6}]
    near [lindex [dict get [meas::oxide_peaks $times $low {{m1 d g s 0}}] vgs] 0] 1.8 1e-12
} -result 1

test stress-5 {a missing node fails} -body {
    meas::oxide_peaks $times $waves {{m1 d g x 0}}
} -returnCodes error -match glob -result {*no waveform of node x*}

test stress-6 {a short wave fails} -body {
    meas::oxide_peaks $times [dict merge $waves {s {0.6 0.6}}] {{m1 d g s 0}}
} -returnCodes error -match glob -result {*has 2 samples*}

test stress-7 {a garbled sample fails} -body {
    meas::oxide_peaks $times [dict merge $waves {s {0.6 0.6 nan 0.6 0.6}}] {{m1 d g s 0}}
} -returnCodes error -match glob -result {*non-number*}

test stress-8 {no devices fail} -body {
    meas::oxide_peaks $times $waves {}
} -returnCodes error -match glob -result {*no devices*}

# Settling of a pulse train whose high level decays
proc train {times decay} {
    lmap t $times {
        set phase [expr {fmod($t, 1e-9)}]
        expr {$phase < 0.25e-9 ? 0.7 + 1.2 + $decay * exp(-$t / 5e-9) : 0.7}
    }
}

test settle-1 {a decaying high level shows its drift between two periods} -body {
    set times [lmap n [lsearch -all [lrepeat 2000 x] x] {expr {$n * 10e-12}}]
    set values [train $times 0.3]
    set expected [expr {0.3 * (exp(-0.0 / 5e-9) - exp(-10e-9 / 5e-9))}]
    near [meas::level_drift $times $values 1e-9 0 10e-9] $expected 1e-3
} -result 1

test settle-2 {a steady train has no drift} -body {
    set times [lmap n [lsearch -all [lrepeat 2000 x] x] {expr {$n * 10e-12}}]
    near [meas::level_drift $times [train $times 0.0] 1e-9 0 10e-9] 0 1e-12
} -result 1

test settle-3 {a window with no samples fails} -body {
    meas::window_levels {0 1e-9} {0.1 0.2} 5e-9 6e-9
} -returnCodes error -match glob -result {*no samples*}
