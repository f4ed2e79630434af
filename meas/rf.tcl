# Port reflection and intermodulation

source [file join [file dirname [info script]] spectrum.tcl]

# Return S11 in dB from the port voltage and current phasors
proc meas::s11_db {voltage current z0} {
    set zin [cdiv $voltage $current]
    set gamma [cdiv [csub $zin [list $z0 0.0]] [cadd $zin [list $z0 0.0]]]
    return [db20 [mag $gamma]]
}

# Return input IP3 in dBm from the tone power and the output tone and IM3 amplitudes
proc meas::iip3_dbm {pin_dbm fundamental im3} {
    if {$fundamental <= 0 || $im3 <= 0} {
        error "meas: tone amplitudes must be positive (fundamental $fundamental, IM3 $im3)"
    }
    if {$im3 >= $fundamental} {
        error "meas: IM3 $im3 is not below the fundamental $fundamental"
    }
    return [expr {$pin_dbm + 10.0 * log10($fundamental / $im3)}]
}

# Return the available power in dBm of a source of peak EMF into a matched load
proc meas::available_dbm {emf_peak resistance} {
    set watts [expr {$emf_peak * $emf_peak / (8.0 * $resistance)}]
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Return {lower upper im3} complex amplitudes of a two-tone response over a coherent window: the tones
# at f1 and f2 and the third-order product at 2 f1 - f2
proc meas::two_tone {times values f1 f2 t0 t1} {
    if {$f1 <= 0 || $f2 <= 0 || $f1 == $f2} {
        error "meas: two tones need distinct positive frequencies ($f1, $f2)"
    }
    set product [expr {2.0 * $f1 - $f2}]
    if {$product <= 0} {
        error "meas: the product 2 f1 - f2 of $f1 and $f2 Hz is not a positive frequency"
    }
    set lower [dft_bin $times $values $f1 $t0 $t1]
    set upper [dft_bin $times $values $f2 $t0 $t1]

    # an equal-tone test: a missing or far weaker second tone is an input error
    set ratio [expr {[mag $upper] / max([mag $lower], 1e-300)}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "meas: the tones at $f1 and $f2 Hz differ by [format %.1f [db20 [expr {max($ratio, 1e-15)}]]] dB, not a two-tone response"
    }
    return [list $lower $upper [dft_bin $times $values $product $t0 $t1]]
}

# Return input IP3 in dBm from a two-tone response to tones of pin_dbm each, reading the
# fundamental at f1 and IM3 at 2 f1 - f2
proc meas::iip3_wave {times values pin_dbm f1 f2 t0 t1} {
    lassign [two_tone $times $values $f1 $f2 $t0 $t1] fundamental upper im3
    return [iip3_dbm $pin_dbm [mag $fundamental] [mag $im3]]
}

# Return the phase in degrees of the IM3 against 2 phase(lower) - phase(upper) of the two tones:
# 0 for an expansive and 180 for a compressive memoryless cubic
proc meas::im3_phase {lower upper im3} {
    if {[mag $im3] == 0} {
        error "meas: no IM3 to take a phase from"
    }
    set reference [cmul [cmul $lower $lower] [list [lindex $upper 0] [expr {-[lindex $upper 1]}]]]
    return [phase_deg [cdiv $im3 $reference]]
}

# Return the phase of the IM3 at 2 f1 - f2 of a two-tone response, as meas::im3_phase gives it
proc meas::im3_phase_deg {times values f1 f2 t0 t1} {
    return [im3_phase {*}[two_tone $times $values $f1 $f2 $t0 $t1]]
}
