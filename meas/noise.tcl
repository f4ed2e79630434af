# Noise densities and noise figure

source [file join [file dirname [info script]] spectrum.tcl]

# Read ngspice 'print all' output of a noise plot into a dict of densities
proc meas::read_noise {path} {
    if {![file readable $path]} {
        error "meas: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set densities {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(.*\S)\s+=\s+(\S+)$} $line -> name value]} {
            error "meas: $path holds an unparsed line '$line'"
        }
        if {![finite $value]} {
            error "meas: $path gives '$name' a non-number '$value'"
        }
        dict set densities $name $value
    }
    foreach needed {frequency onoise_spectrum} {
        if {![dict exists $densities $needed]} {
            error "meas: $path has no $needed"
        }
    }
    return $densities
}

# Return the root sum of squares of the contributions whose names match a pattern
proc meas::noise_of {densities pattern} {
    set sum 0.0
    set count 0
    dict for {name value} $densities {
        if {[string match $pattern $name]} {
            set sum [expr {$sum + $value * $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "meas: no noise contribution matches '$pattern'"
    }
    return [expr {sqrt($sum)}]
}

# Return the SPICE line of a noise-figure reference resistor that makes its noise at 290 K
#   ngspice's resistor noise follows the circuit temperature, so dtemp moves this one to 16.85 C
proc meas::reference_resistor {name plus minus ohms temp} {
    if {![finite $temp] || ![finite $ohms] || $ohms <= 0} {
        error "meas: reference $name needs a temperature and a positive resistance (got '$temp', '$ohms')"
    }
    return [format "%s %s %s %s dtemp=%.4g" $name $plus $minus $ohms [expr {16.85 - $temp}]]
}

# Return the DSB noise figure in dB from output densities and the folding factor
proc meas::nf_db {total source fold} {
    if {$source <= 0 || $total <= 0} {
        error "meas: noise densities must be positive (total $total, source $source)"
    }
    if {$total < $source} {
        error "meas: total noise $total lies below the source's own $source"
    }
    return [expr {10.0 * log10(($total * $total) / ($source * $source) * $fold)}]
}

# Return how far the combined output's RB noise lies below the main output's, in dB
proc meas::cancel_db {main combined} {
    if {$main <= 0 || $combined <= 0} {
        error "meas: RB noise densities must be positive (main $main, combined $combined)"
    }
    return [expr {20.0 * log10($main / $combined)}]
}
