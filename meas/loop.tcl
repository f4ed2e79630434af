# Loop gain and phase margin

source [file join [file dirname [info script]] spectrum.tcl]

# Combine Middlebrook's voltage and current return ratios into the loop gain
proc meas::loop_gain {tv ti} {
    set one {1.0 0.0}
    set two {2.0 0.0}
    set num [csub [cmul $tv $ti] $one]
    set den [cadd [cadd $tv $ti] $two]
    return [cdiv $num $den]
}

# Return the unwrapped loop-gain phases in degrees, checking the samples on the way
proc meas::unwrapped_phases {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "meas: phase margin needs matching frequency and gain lists"
    }
    set phases {}
    set previous_f ""
    foreach f $freqs gain $gains {
        if {![finite $f] || [llength $gain] != 2 || ![finite [lindex $gain 0]] || ![finite [lindex $gain 1]]} {
            error "meas: garbled loop gain sample at '$f'"
        }
        set phase [phase_deg $gain]
        if {$previous_f eq ""} {
            if {[mag $gain] <= 1.0} {
                error "meas: loop gain is below one at the lowest frequency $f Hz"
            }

            # refuse a loop of the wrong sign, whose margin would otherwise read half a turn high
            if {abs($phase) >= 90.0} {
                error "meas: loop gain is not positive at the lowest frequency $f Hz (phase [format %.1f $phase] deg)"
            }
            set unwrapped $phase
        } else {
            if {$f <= $previous_f} {
                error "meas: frequencies are not ascending at $f Hz"
            }
            set unwrapped [expr {$unwrapped + [wrap_deg [expr {$phase - $previous_phase}]]}]
        }
        lappend phases $unwrapped
        set previous_f $f
        set previous_phase $phase
    }
    return $phases
}

# Return {pm_deg f_unity} from loop gain samples, frequency ascending, the margin in (-180, 180]
proc meas::phase_margin {freqs gains} {
    set phases [unwrapped_phases $freqs $gains]
    set previous_f ""
    foreach f $freqs gain $gains unwrapped $phases {
        set magnitude [mag $gain]
        if {$previous_f ne "" && $magnitude <= 1.0} {
            # interpolate in log frequency and log magnitude
            set x0 [expr {log($previous_f)}]
            set x1 [expr {log($f)}]
            set y0 [expr {log($previous_magnitude)}]
            set y1 [expr {log($magnitude)}]
            set share [expr {$y0 == $y1 ? 0.0 : $y0 / ($y0 - $y1)}]
            set f_unity [expr {exp($x0 + $share * ($x1 - $x0))}]
            set phase_unity [expr {$previous_unwrapped + $share * ($unwrapped - $previous_unwrapped)}]

            # reduce the margin, because a sweep that steps over a fast phase change unwraps a whole turn off
            return [list [wrap_deg [expr {180.0 + $phase_unity}]] $f_unity]
        }
        set previous_f $f
        set previous_magnitude $magnitude
        set previous_unwrapped $unwrapped
    }
    error "meas: loop gain never falls to one up to $previous_f Hz"
}

# Return {margin_deg f} of the least distance of the phase from -180 deg wherever the loop gain exceeds
# one, so that a phase dip inside the band is seen; the first unity crossing counts too, with its sign
#   Inside the band the distance is 180 - |phase| with the phase in (-180, 180], so a lead (an AC
#   coupling near the lowest frequency) reads as far from -180 as the same lag, not half a turn off.
proc meas::inband_margin {freqs gains} {
    lassign [phase_margin $freqs $gains] least where
    foreach f $freqs gain $gains unwrapped [unwrapped_phases $freqs $gains] {
        set margin [expr {180.0 - abs([wrap_deg $unwrapped])}]
        if {[mag $gain] > 1.0 && $margin < $least} {
            set least $margin
            set where $f
        }
    }
    return [list $least $where]
}

# Return the gain magnitude at one frequency, interpolated in log frequency
proc meas::gain_at {freqs gains f} {
    set previous ""
    foreach fi $freqs gain $gains {
        if {$fi >= $f} {
            if {$previous eq ""} {
                return [mag $gain]
            }
            lassign $previous f0 g0
            set share [expr {(log($f) - log($f0)) / (log($fi) - log($f0))}]
            return [expr {exp(log([mag $g0]) + $share * (log([mag $gain]) - log([mag $g0])))}]
        }
        set previous [list $fi $gain]
    }
    error "meas: $f Hz lies above the last frequency"
}
