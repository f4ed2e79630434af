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
