# Parameter fits of the baseband model

source [file join [file dirname [info script]] spectrum.tcl]

proc meas::cscale {a z} {
    return [list [expr {$a * [lindex $z 0]}] [expr {$a * [lindex $z 1]}]]
}

proc meas::conj {z} {
    return [list [lindex $z 0] [expr {-[lindex $z 1]}]]
}

# Fail unless a value is a complex {re im} of finite numbers
proc meas::check_phasor {what z} {
    if {[llength $z] != 2 || ![finite [lindex $z 0]] || ![finite [lindex $z 1]]} {
        error "meas: $what is not a complex number: '$z'"
    }
}

# Fail unless a value is a finite number
proc meas::check_number {what value} {
    if {![finite $value]} {
        error "meas: $what is not a number: '$value'"
    }
}

# Return the LNTA's cubic coefficient g3 from its two-tone phasors, with the model's sign
#   The model draws gm v + g3 v^3 out of the output, so the current delivered is its negative.
#   phasors: a dict of bb and ilnta, each {f1 f2 im3}, im3 at 2 f1 - f2
proc meas::lnta_cubic {phasors} {
    foreach name {bb ilnta} {
        if {![dict exists $phasors $name] || [llength [dict get $phasors $name]] != 3} {
            error "meas: the LNTA's two-tone phasors need three of $name"
        }
        foreach z [dict get $phasors $name] {
            check_phasor "a two-tone phasor of $name" $z
        }
    }
    lassign [dict get $phasors bb] v1 v2
    lassign [dict get $phasors ilnta] i1 i2 im3
    set reference [cmul [cmul $v1 $v1] [conj $v2]]
    set ratio [cdiv [cscale -1.0 $im3] $reference]
    return [list [expr {4.0 / 3.0 * [lindex $ratio 0]}] [expr {4.0 / 3.0 * [lindex $ratio 1]}]]
}

# Return the residuals of the mixer's baseband equivalent against the runs, for the unknowns
# {kr ki rsw crf cn} in ohm and pF; each run is {load x current vb}
proc meas::mixer_residuals {unknowns runs lo_freq if_freq} {
    lassign $unknowns kr ki rsw crf cn
    set pi [expr {acos(-1.0)}]
    set kc [list $kr $ki]
    set k2 [expr {$kr * $kr + $ki * $ki}]
    set rs 100.0
    set gsh [expr {(1.0 - $k2) / (2.0 * ($rs + $rsw))}]
    set residuals {}
    foreach run $runs {
        lassign $run load x current vb
        set scale [expr {1.0 / [mag $x]}]
        set env [csub $current [cmul [list 0.0 [expr {2.0 * $pi * ($lo_freq + $if_freq) * $crf * 1e-12}]] $x]]
        set first [csub [cscale $rsw $env] [csub $x [cmul $kc $vb]]]
        set load_admittance [list [expr {1.0 / (2.0 * $load)}] [expr {2.0 * $pi * $if_freq * $cn * 1e-12 / 2.0}]]
        set delivered [csub [cmul [cscale 0.5 [conj $kc]] $env] [cscale $gsh $vb]]
        set second [cscale [expr {2.0 * ($rs + $rsw)}] [csub [cmul $vb $load_admittance] $delivered]]
        foreach value [concat $first $second] {
            lappend residuals [expr {$value * $scale}]
        }
    }
    return $residuals
}

# Solve a small dense linear system by Gaussian elimination with pivoting
proc meas::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "meas: singular normal equations in the mixer fit"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $col]
        lset vector $col [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Return the sum of squared residuals of the mixer fit
proc meas::mixer_misfit {unknowns runs lo_freq if_freq} {
    set norm 0.0
    foreach value [mixer_residuals $unknowns $runs $lo_freq $if_freq] {
        set norm [expr {$norm + $value * $value}]
    }
    return $norm
}

# Fit the mixer's baseband equivalent to the runs by damped Gauss-Newton; return {kc rsw crf cn residual}
#   Each run is {load x current vb}: the load per baseband node, the RF port voltage and current at
#   LO + IF, and the baseband envelope at the IF.
proc meas::mixer_fit {runs rsw_guess lo_freq if_freq} {
    if {[llength $runs] < 2} {
        error "meas: the mixer fit needs at least two runs, got [llength $runs]"
    }
    foreach run $runs {
        if {[llength $run] != 4} {
            error "meas: a mixer run is not {load x current vb}: '$run'"
        }
        lassign $run load x current vb
        check_number "a mixer run's load" $load
        foreach name {x current vb} {
            check_phasor "a mixer run's $name" [set $name]
        }
        if {$load <= 0 || [mag $x] == 0 || [mag $vb] == 0} {
            error "meas: a mixer run has no load, port voltage or baseband voltage: '$run'"
        }
    }
    foreach {what value} [list "the RSW guess" $rsw_guess "the LO frequency" $lo_freq "the IF" $if_freq] {
        check_number $what $value
    }

    # start from the conversion of the first run with 0.4 pF at RF and 10 pF at baseband
    lassign [lindex $runs 0] load x current vb
    set omega [expr {2.0 * acos(-1.0) * ($lo_freq + $if_freq)}]
    set env [csub $current [cmul [list 0.0 [expr {$omega * 0.4e-12}]] $x]]
    set kc [cdiv [csub $x [cscale $rsw_guess $env]] $vb]
    set unknowns [list {*}$kc $rsw_guess 0.4 10.0]
    set damping 1e-3
    set misfit [mixer_misfit $unknowns $runs $lo_freq $if_freq]
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set residuals [mixer_residuals $unknowns $runs $lo_freq $if_freq]
        set jacobian {}
        foreach index {0 1 2 3 4} {
            set value [lindex $unknowns $index]
            set delta [expr {1e-6 * max(abs($value), 1.0)}]
            set moved $unknowns
            lset moved $index [expr {$value + $delta}]
            lappend jacobian [lmap a [mixer_residuals $moved $runs $lo_freq $if_freq] b $residuals {expr {($a - $b) / $delta}}]
        }

        # normal equations (J^T J + damping diag) d = -J^T r
        set normal {}
        set right {}
        foreach row $jacobian {
            lappend normal [lmap other $jacobian {
                set sum 0.0
                foreach a $row b $other {set sum [expr {$sum + $a * $b}]}
                set sum
            }]
            set sum 0.0
            foreach a $row b $residuals {set sum [expr {$sum - $a * $b}]}
            lappend right $sum
        }
        for {set index 0} {$index < 5} {incr index} {
            lset normal $index $index [expr {[lindex $normal $index $index] * (1.0 + $damping)}]
        }
        set step [solve $normal $right]
        set trial [lmap value $unknowns delta $step {expr {$value + $delta}}]
        set physical [expr {[lindex $trial 2] > 0 && [lindex $trial 3] >= 0 && [lindex $trial 4] > 0}]
        if {$physical && [set next [mixer_misfit $trial $runs $lo_freq $if_freq]] <= $misfit} {
            set unknowns $trial
            set improvement [expr {$misfit - $next}]
            set misfit $next
            set damping [expr {max($damping / 10.0, 1e-12)}]
            if {$improvement <= 1e-14 * max($misfit, 1e-30)} break
        } else {
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} break
        }
    }
    set largest 0.0
    foreach value [mixer_residuals $unknowns $runs $lo_freq $if_freq] {set largest [expr {max($largest, abs($value))}]}
    lassign $unknowns kr ki rsw crf cn
    return [list [list $kr $ki] $rsw [expr {$crf * 1e-12}] [expr {$cn * 1e-12}] $largest]
}

# Return {a0 f1} of a one-pole op-amp with the measured gain at low frequency and in size at one
# frequency. The phase lag beyond the first pole is left out: the model's TIA inputs carry no
# capacitance, so a second pole placed by the phase at 20 MHz leaves the aux loop a few degrees of
# margin and the model rings, while the gain at the IF moves by less than 0.02 dB (tt).
proc meas::opamp_pole {low gain freq} {
    check_phasor "the op-amp's low-frequency gain" $low
    check_phasor "the op-amp's gain at $freq Hz" $gain
    check_number "the op-amp's frequency" $freq
    set a0 [mag $low]
    set magnitude [mag $gain]
    if {$magnitude >= $a0} {
        error "meas: op-amp gain [format %.4g $magnitude] at $freq Hz is not below its low-frequency gain [format %.4g $a0]"
    }
    return [list $a0 [expr {$freq / sqrt(($a0 / $magnitude) ** 2 - 1.0)}]]
}

# Return the model's slice parameters, as a dict, from one side's phasors at low frequency and at the IF
#   Each of low and here is a dict of bb, in, main, lnta, aux (voltages) and irb, ilnta, isrc (currents
#   into RB, out of the LNTA into the aux TIA, and from the source into the slice).
proc meas::slice_parameters {low here if_freq} {
    foreach phasors [list $low $here] {
        foreach name {bb in main lnta aux irb ilnta isrc} {
            if {![dict exists $phasors $name]} {
                error "meas: the slice's phasors have no $name"
            }
            check_phasor "the slice's $name" [dict get $phasors $name]
        }
    }
    check_number "the IF" $if_freq
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $if_freq}]

    # RB and the main feedback from the current through RB
    set irb [dict get $here irb]
    set rb [cdiv [csub [dict get $here bb] [dict get $here in]] $irb]
    set feedback [cdiv $irb [csub [dict get $here in] [dict get $here main]]]
    dict set parameters rb [lindex $rb 0]
    dict set parameters rf1 [expr {1.0 / [lindex $feedback 0]}]
    dict set parameters cf1 [expr {[lindex $feedback 1] / $omega}]

    # aux feedback from the LNTA current, the LNTA from its input and output
    set ilnta [dict get $here ilnta]
    set feedback [cdiv $ilnta [csub [dict get $here lnta] [dict get $here aux]]]
    dict set parameters rf2 [expr {1.0 / [lindex $feedback 0]}]
    dict set parameters cf2 [expr {[lindex $feedback 1] / $omega}]
    set gm [cdiv [cscale -1.0 $ilnta] [dict get $here bb]]
    dict set parameters gm [mag $gm]
    dict set parameters gm_phase_deg [phase_deg $gm]
    set input [cdiv [csub [dict get $here isrc] $irb] [dict get $here bb]]
    dict set parameters cinl [expr {[lindex $input 1] / $omega}]

    # op-amps loaded as in the slice: -out/in
    foreach {key in out} {m in main a lnta aux} {
        set gain_low [cdiv [cscale -1.0 [dict get $low $out]] [dict get $low $in]]
        set gain [cdiv [cscale -1.0 [dict get $here $out]] [dict get $here $in]]
        lassign [opamp_pole $gain_low $gain $if_freq] a0 f1
        dict set parameters a0$key $a0
        dict set parameters f1$key $f1
        dict set parameters f2$key 1e15
    }
    return $parameters
}

# Scale a trial term so that the model's change matches the transistors' change in size, with the sign
# of their projection; the term is linear in its effect. Also return the phase between the two changes.
proc meas::scaled_term {trial transistor without with} {
    check_number "the trial term" $trial
    foreach name {transistor without with} {
        check_phasor "the $name phasor" [set $name]
    }
    set change [csub $with $without]
    if {[mag $change] == 0} {
        error "meas: the trial term changed nothing"
    }
    set ratio [cdiv [csub $transistor $without] $change]
    set sign [expr {[lindex $ratio 0] >= 0 ? 1.0 : -1.0}]
    return [list [expr {$trial * $sign * [mag $ratio]}] [phase_deg [cscale $sign $ratio]]]
}

# Return the white density and flicker corner of a noise source from the output densities at two
# noise frequencies, low then high: transistors, model without the source, model with the trial density
proc meas::noise_term {trial transistor without with freqs} {
    check_number "the trial density" $trial
    foreach name {transistor without with freqs} {
        if {[llength [set $name]] != 2} {
            error "meas: the noise term needs two values of $name, got '[set $name]'"
        }
        foreach value [set $name] {
            check_number "a value of $name" $value
        }
    }
    lassign $freqs f_low f_high
    if {$f_low <= 0 || $f_high <= $f_low} {
        error "meas: the noise frequencies must be positive and ascending, got '$freqs'"
    }

    set squares {}
    foreach tr $transistor a $without b $with {
        set change [expr {$b * $b - $a * $a}]
        if {$change <= 0} {
            error "meas: the trial noise source added nothing"
        }
        lappend squares [expr {max($tr * $tr - $a * $a, 0.0) / $change * $trial * $trial}]
    }

    # white W and corner fc from W (1 + fc / f) at both frequencies
    lassign $squares low high
    if {$high <= 0} {
        return {0.0 0.0}
    }
    set ratio [expr {$low / $high}]
    if {$ratio <= 1.0} {
        return [list [expr {sqrt($high)}] 0.0]
    }
    if {$ratio >= $f_high / $f_low} {
        error "meas: noise falls faster than 1/f between [format %g $f_low] and [format %g $f_high] Hz (ratio [format %.3g $ratio])"
    }
    set corner [expr {($ratio - 1.0) / (1.0 / $f_low - $ratio / $f_high)}]
    return [list [expr {sqrt($high / (1.0 + $corner / $f_high))}] $corner]
}
