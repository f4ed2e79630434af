# Block runs on transistors for the baseband model

source [file join [file dirname [file normalize [info script]]] held.tcl]

namespace eval blocks {
    variable lo_freq 1e9
    variable if_freq 20e6
    # baseband tones at the IF tones of the receiver's two-tone run, IM3 at 10 MHz
    variable tones {20e6 30e6}
    # per-side tone on a baseband node for -30 dBm at the RF input: 0.9 E / 2, halved by the match
    variable tone_peak [expr {0.9 * sqrt(8.0 * 100.0 * 1e-6) / 4.0}]
    variable settle 200e-9
    variable window 100e-9
    # noise at 1 MHz and 10 MHz: below 1 MHz the LNTA's gate bias resistors add noise as 1/f^2
    variable noise_freqs {1e6 10e6}
    variable ac_freqs {10e3 1e6 10e6 20e6 30e6}
    # baseband loads of the mixer runs, per side
    variable loads {60 240}
}

# Return a copy of the slice with the LNTA output and RB each reached through a 0 V source
#   vlnta_s carries the LNTA output current into the aux TIA input, vrb_s the current into RB
#   With probes, hlnta_s copies the LNTA current onto a node for .noise; they stall a transient.
proc blocks::slice_sense {netlist {probes 0}} {
    set schematic [bench::read_file [file join $bench::root build netlist slice.spice]]
    set sense {}
    foreach side {p n} {
        lappend sense \
            "vlnta_$side lnta_d$side lnta$side dc 0" \
            "vrb_$side bb$side rb_$side dc 0"
        if {$probes} {
            lappend sense \
                "hlnta_$side lnta_noise_$side 0 vlnta_$side 1" \
                "rlnta_$side lnta_noise_$side 0 1g noisy=0"
        }
    }
    set ports [bench::ports_of $schematic slice]

    # schematic view: rename the LNTA output and the main TIA input at their instances
    if {[bench::defines $netlist lnta]} {
        set out [lsearch -exact [bench::ports_of $netlist lnta] OUT]
        set bb [lsearch -exact [bench::ports_of $netlist tia_main] BB]
        set edits {}
        foreach side {p n} {
            lappend edits [list xlnta_$side "" $out lnta_d$side] [list xmain_$side "" $bb rb_$side]
        }
        return [bench::derive $netlist slice slice_sense $edits $sense]
    }

    # extracted view: move the drains of the LNTA's devices and the BB end of RB
    lassign [held::names] switches resistors
    set body [bench::subckt_lines $netlist slice]
    set out {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 slice_sense
        } elseif {$first eq ".ends"} {
            lappend out {*}$sense
            set words [list .ends slice_sense]
        } elseif {[string match x* $first] && [regexp -nocase {^sg13_lv_[np]mos$} [lindex $words 5]]} {
            # either end of the channel may carry the output, as the finger merge orders them by name
            foreach side {p n} {
                if {![regexp -nocase "^xlnta_${side}_g\[np\]\$" [lindex $words 2]]} continue
                foreach index {1 3} {
                    if {[string equal -nocase [lindex $words $index] lnta$side]} {
                        lset words $index lnta_d$side
                        dict incr moved lnta_$side
                    }
                }
            }
        } elseif {[lsearch -exact $resistors $first] >= 0} {
            foreach side {p n} port {BBP BBN} {
                foreach index {1 2} {
                    if {[string equal -nocase [lindex $words $index] $port]} {
                        lset words $index rb_$side
                        dict incr moved rb_$side
                    }
                }
            }
        }
        lappend out [join $words]
    }
    foreach key {lnta_p lnta_n rb_p rb_n} count {2 2 1 1} {
        if {![dict exists $moved $key] || [dict get $moved $key] != $count} {
            error "blocks: the extracted slice did not give $count terminal(s) for $key"
        }
    }
    return [join $out \n]
}

# Return the path of the main op-amp input of one side inside the sensed slice
proc blocks::main_input {netlist side} {
    if {[bench::defines $netlist tia_main]} {
        return "xsi.xmain_$side.inm"
    }
    return "xsi.xmain_${side}_inm"
}

# Return the deck of the slice driven at BBP and BBN from an ideal two-tone source: the AC and noise
# runs, or the two-tone transient
proc blocks::slice_deck {code kind} {
    variable tones
    variable tone_peak
    variable settle
    variable window
    variable noise_freqs
    variable ac_freqs
    set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
    lassign $tones f1 f2

    set lines [list "slice block runs, $kind" [bench::preamble] [slice_sense $netlist [expr {$kind eq "small"}]]]
    lappend lines \
        "xsi bbip bbin outip outin mainip mainin auxip auxin d0 d1 d2 d3 vbn vbp su vdd 0 slice_sense" \
        "xsq bbqp bbqn outqp outqn mainqp mainqn auxqp auxqn d0 d1 d2 d3 vbn vbp su vdd 0 slice" \
        "xbias vbn vbp vg su auxip auxin auxqp auxqn vdd 0 bias" \
        "vdd vdd 0 dc $bench::vdd" [bench::code_sources $code]

    # two tones per side through 100 pF, so that each node keeps its own DC and the coupling settles
    # within the 200 ns (12 ns with RB); a 1 uF coupling stalls the first time steps and leaves a slow
    # offset that leaks into the IM3 bin
    lappend lines \
        "vbbp1 sp1 0 dc 0 ac 0.5 sin(0 $tone_peak $f1)" \
        "vbbp2 sp sp1 dc 0 sin(0 $tone_peak $f2)" \
        "cbbp sp bbip 100p" \
        "vbbn1 sn1 0 dc 0 ac 0.5 180 sin(0 -$tone_peak $f1)" \
        "vbbn2 sn sn1 dc 0 sin(0 -$tone_peak $f2)" \
        "cbbn sn bbin 100p"
    foreach node {bbqp bbqn} {
        lappend lines "c$node $node 0 10p"
    }
    foreach node {outip outin outqp outqn} {
        lappend lines "cload$node $node 0 0.5p"
    }

    set inp [main_input $netlist p]
    set inn [main_input $netlist n]
    set saved [list v(bbip) v(bbin) v($inp) v($inn) v(mainip) v(mainin) v(xsi.lntap) v(xsi.lntan) \
        v(auxip) v(auxin) v(outip) v(outin) i(v.xsi.vrb_p) i(v.xsi.vrb_n) i(v.xsi.vlnta_p) i(v.xsi.vlnta_n) \
        i(vbbp1) i(vbbn1)]
    if {$kind eq "small"} {
        lappend lines ".control" "set num_threads=1" "op"
        foreach freq $ac_freqs {
            lappend lines "ac lin 1 $freq $freq" "wrdata slice_ac_[format %g $freq].txt [join $saved]"
        }

        # noise of the LNTA output currents and of the main and aux outputs, one frequency a run so
        # that the spectrum is the current plot
        foreach {name output} {lnta v(xsi.lnta_noise_p,xsi.lnta_noise_n) main v(mainip,mainin) aux v(auxip,auxin)} {
            foreach freq $noise_freqs {
                lappend lines "noise $output vbbp1 lin 1 $freq $freq" "wrdata slice_noise_${name}_[format %g $freq].txt onoise_spectrum"
            }
        }
    } else {
        lappend lines ".options method=gear reltol=1e-5" ".control" "set num_threads=1" \
            "tran 0.05n [expr {$settle + $window}] 0 0.05n" "linearize" \
            "wrdata slice_tran.txt v(bbip) v(bbin) v(mainip) v(mainin) v(auxip) v(auxin) i(v.xsi.vlnta_p) i(v.xsi.vlnta_n)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Return the deck of the switching mixer with its baseband nodes loaded to VCM, one tone at LO+20 MHz
proc blocks::mixer_deck {load vg vcm} {
    variable lo_freq
    variable if_freq
    set emf [expr {sqrt(8.0 * 100.0 * 1e-7)}]
    set lines [list "mixer with $load ohm baseband loads" [bench::preamble]]
    lappend lines \
        "xmix rfp rfn g0 g1 g2 g3 bbip bbin bbqp bbqn 0 mixer" \
        "xlo lo0 lo1 lo2 lo3 g0 g1 g2 g3 vgate vdd 0 lo_driver" \
        "vdd vdd 0 dc $bench::vdd" \
        "vgate vgate 0 dc $vg" \
        "vcm cm 0 dc $vcm" \
        "vrf rfa rf1 dc 0 sin(0 $emf [expr {$lo_freq + $if_freq}])" \
        "rsp rf1 rfs 50" "vsense rfs rfp dc 0" "rsn rfa rfn 50"
    foreach node {bbip bbin bbqp bbqn} {
        lappend lines "rl$node $node cm $load"
    }
    lappend lines {*}[held::lo_lines [expr {1.0 / $lo_freq}] g $vg]
    lappend lines ".options method=gear reltol=1e-4" ".control" "set num_threads=1" \
        "tran 5p 200n 150n" "linearize" \
        "wrdata mixer_$load.txt v(rfp) v(rfn) i(vsense) v(bbip) v(bbin) v(bbqp) v(bbqn)" ".endc" ".end"
    return [join $lines \n]
}

# Return the phasors {x current vi vq} of one mixer run: RF port voltage and current at LO+IF,
# and the differential I and Q baseband voltages at the IF
proc blocks::mixer_phasors {load} {
    variable lo_freq
    variable if_freq
    set columns [meas::read_columns [file join $bench::dir mixer_$load.txt] 14]
    set times [lindex $columns 0]
    set rf [expr {$lo_freq + $if_freq}]
    set t0 150e-9
    set t1 200e-9
    set port [lmap a [lindex $columns 1] b [lindex $columns 3] {expr {$a - $b}}]
    set vi [lmap a [lindex $columns 7] b [lindex $columns 9] {expr {$a - $b}}]
    set vq [lmap a [lindex $columns 11] b [lindex $columns 13] {expr {$a - $b}}]
    return [list \
        [meas::dft_bin $times $port $rf $t0 $t1] \
        [meas::dft_bin $times [lindex $columns 5] $rf $t0 $t1] \
        [meas::dft_bin $times $vi $if_freq $t0 $t1] \
        [meas::dft_bin $times $vq $if_freq $t0 $t1]]
}

# Complex helpers beyond meas
proc blocks::cscale {a z} {
    return [list [expr {$a * [lindex $z 0]}] [expr {$a * [lindex $z 1]}]]
}

proc blocks::conj {z} {
    return [list [lindex $z 0] [expr {-[lindex $z 1]}]]
}

# Return the residuals of the mixer's baseband equivalent against the runs, for the unknowns
# {kr ki rsw crf cn} in ohm and pF; each run is {load x current vb}
proc blocks::mixer_residuals {unknowns runs} {
    variable lo_freq
    variable if_freq
    lassign $unknowns kr ki rsw crf cn
    set pi [expr {acos(-1.0)}]
    set kc [list $kr $ki]
    set k2 [expr {$kr * $kr + $ki * $ki}]
    set rs 100.0
    set gsh [expr {(1.0 - $k2) / (2.0 * ($rs + $rsw))}]
    set residuals {}
    foreach run $runs {
        lassign $run load x current vb
        set scale [expr {1.0 / [meas::mag $x]}]
        set env [meas::csub $current [meas::cmul [list 0.0 [expr {2.0 * $pi * ($lo_freq + $if_freq) * $crf * 1e-12}]] $x]]
        set first [meas::csub [cscale $rsw $env] [meas::csub $x [meas::cmul $kc $vb]]]
        set load_admittance [list [expr {1.0 / (2.0 * $load)}] [expr {2.0 * $pi * $if_freq * $cn * 1e-12 / 2.0}]]
        set delivered [meas::csub [meas::cmul [cscale 0.5 [conj $kc]] $env] [cscale $gsh $vb]]
        set second [cscale [expr {2.0 * ($rs + $rsw)}] [meas::csub [meas::cmul $vb $load_admittance] $delivered]]
        foreach value [concat $first $second] {
            lappend residuals [expr {$value * $scale}]
        }
    }
    return $residuals
}

# Solve a small dense linear system by Gaussian elimination with pivoting
proc blocks::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "blocks: singular normal equations in the mixer fit"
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

# Return the largest residual of the mixer fit
proc blocks::mixer_misfit {unknowns runs} {
    set norm 0.0
    foreach value [mixer_residuals $unknowns $runs] {
        set norm [expr {$norm + $value * $value}]
    }
    return $norm
}

# Fit the mixer's baseband equivalent to the runs by damped Gauss-Newton; return {kc rsw crf cn residual}
proc blocks::mixer_fit {runs rsw_guess} {
    variable lo_freq
    variable if_freq
    # start from the conversion of the first run with 0.4 pF at RF and 10 pF at baseband
    lassign [lindex $runs 0] load x current vb
    set omega [expr {2.0 * acos(-1.0) * ($lo_freq + $if_freq)}]
    set env [meas::csub $current [meas::cmul [list 0.0 [expr {$omega * 0.4e-12}]] $x]]
    set kc [meas::cdiv [meas::csub $x [cscale $rsw_guess $env]] $vb]
    set unknowns [list {*}$kc $rsw_guess 0.4 10.0]
    set damping 1e-3
    set misfit [mixer_misfit $unknowns $runs]
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set residuals [mixer_residuals $unknowns $runs]
        set jacobian {}
        foreach index {0 1 2 3 4} {
            set value [lindex $unknowns $index]
            set delta [expr {1e-6 * max(abs($value), 1.0)}]
            set moved $unknowns
            lset moved $index [expr {$value + $delta}]
            lappend jacobian [lmap a [mixer_residuals $moved $runs] b $residuals {expr {($a - $b) / $delta}}]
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
        if {$physical && [set next [mixer_misfit $trial $runs]] <= $misfit} {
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
    foreach value [mixer_residuals $unknowns $runs] {set largest [expr {max($largest, abs($value))}]}
    lassign $unknowns kr ki rsw crf cn
    return [list [list $kr $ki] $rsw [expr {$crf * 1e-12}] [expr {$cn * 1e-12}] $largest]
}

# Return the phasors {re im} of the vectors that wrdata listed for a one-point AC run, in order
proc blocks::ac_point {name count} {
    set columns [meas::read_columns [file join $bench::dir $name.txt] [expr {3 * $count}]]
    set phasors {}
    for {set index 1} {$index < 3 * $count} {incr index 3} {
        lappend phasors [list [lindex $columns $index 0] [lindex $columns [expr {$index + 1}] 0]]
    }
    return $phasors
}

# Return the per-side phasors of the slice's AC run at one frequency, as a dict
proc blocks::slice_ac {freq} {
    set names {bbp bbn inp inn mainp mainn lntap lntan auxp auxn outp outn irbp irbn ilntap ilntan isrcp isrcn}
    set values {}
    foreach name $names phasor [ac_point slice_ac_[format %g $freq] [llength $names]] {
        dict set values $name $phasor
    }

    # differential quantities halved: one side's signal, as the model's half circuit sees it
    set side {}
    foreach {name plus minus} {bb bbp bbn in inp inn main mainp mainn lnta lntap lntan aux auxp auxn out outp outn irb irbp irbn ilnta ilntap ilntan} {
        dict set side $name [cscale 0.5 [meas::csub [dict get $values $plus] [dict get $values $minus]]]
    }
    # the ideal source's current is taken out of its + node, so flip it into the slice
    dict set side isrc [cscale -0.5 [meas::csub [dict get $values isrcp] [dict get $values isrcn]]]
    return $side
}

# Return the per-side output noise densities at the noise frequencies, one listing each
proc blocks::noise_densities {stem} {
    set result {}
    foreach wanted $blocks::noise_freqs {
        set path [file join $bench::dir ${stem}_[format %g $wanted].txt]
        lassign [meas::read_columns $path 2] freqs values
        if {[llength $freqs] != 1 || abs([lindex $freqs 0] - $wanted) > 1e-6 * $wanted} {
            error "blocks: $path does not hold the one point at $wanted Hz"
        }
        # one side of a differential pair of independent halves
        lappend result [expr {[lindex $values 0] / sqrt(2.0)}]
    }
    return $result
}

# Return {a0 f1} of a one-pole op-amp with the measured gain at low frequency and in size at one
# frequency. The phase lag beyond the first pole is left out: the model's TIA inputs carry no
# capacitance, so a second pole placed by the phase at 20 MHz leaves the aux loop a few degrees of
# margin and the model rings, while the gain at the IF moves by less than 0.02 dB (tt).
proc blocks::opamp_pole {low gain freq} {
    set a0 [meas::mag $low]
    set magnitude [meas::mag $gain]
    if {$magnitude >= $a0} {
        error "blocks: op-amp gain [format %.4g $magnitude] at $freq Hz is not below its low-frequency gain [format %.4g $a0]"
    }
    return [list $a0 [expr {$freq / sqrt(($a0 / $magnitude) ** 2 - 1.0)}]]
}

# Return the model's block parameters from the slice runs, as a dict, with checks printed
proc blocks::slice_parameters {} {
    variable if_freq
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $if_freq}]
    set low [slice_ac 10e3]
    set here [slice_ac $if_freq]

    # RB and the main feedback from the current through RB
    set irb [dict get $here irb]
    set rb [meas::cdiv [meas::csub [dict get $here bb] [dict get $here in]] $irb]
    set feedback [meas::cdiv $irb [meas::csub [dict get $here in] [dict get $here main]]]
    dict set parameters rb [lindex $rb 0]
    dict set parameters rf1 [expr {1.0 / [lindex $feedback 0]}]
    dict set parameters cf1 [expr {[lindex $feedback 1] / $omega}]

    # aux feedback from the LNTA current, the LNTA from its input and output
    set ilnta [dict get $here ilnta]
    set feedback [meas::cdiv $ilnta [meas::csub [dict get $here lnta] [dict get $here aux]]]
    dict set parameters rf2 [expr {1.0 / [lindex $feedback 0]}]
    dict set parameters cf2 [expr {[lindex $feedback 1] / $omega}]
    set gm [meas::cdiv [cscale -1.0 $ilnta] [dict get $here bb]]
    dict set parameters gm [meas::mag $gm]
    dict set parameters gm_phase_deg [meas::phase_deg $gm]
    set input [meas::cdiv [meas::csub [dict get $here isrc] $irb] [dict get $here bb]]
    dict set parameters cinl [expr {[lindex $input 1] / $omega}]

    # op-amps loaded as in the slice: -out/in
    foreach {key in out} {m in main a lnta aux} {
        set gain_low [meas::cdiv [cscale -1.0 [dict get $low $out]] [dict get $low $in]]
        set gain [meas::cdiv [cscale -1.0 [dict get $here $out]] [dict get $here $in]]
        lassign [opamp_pole $gain_low $gain $if_freq] a0 f1
        dict set parameters a0$key $a0
        dict set parameters f1$key $f1
        dict set parameters f2$key 1e15
    }
    return $parameters
}

# Return the per-side two-tone phasors of the slice run: {name {f1 f2 im3}} for bb, main, aux, ilnta
proc blocks::slice_two_tone {} {
    variable tones
    variable settle
    variable window
    lassign $tones f1 f2
    set columns [meas::read_columns [file join $bench::dir slice_tran.txt] 16]
    set times [lindex $columns 0]
    set t0 $settle
    set t1 [expr {$settle + $window}]
    set result {}
    foreach {name plus minus} {bb 1 3 main 5 7 aux 9 11 ilnta 13 15} {
        set wave [lmap a [lindex $columns $plus] b [lindex $columns $minus] {expr {($a - $b) / 2.0}}]
        dict set result $name [list \
            [meas::dft_bin $times $wave $f1 $t0 $t1] \
            [meas::dft_bin $times $wave $f2 $t0 $t1] \
            [meas::dft_bin $times $wave [expr {2.0 * $f1 - $f2}] $t0 $t1]]
    }
    return $result
}

# Return the LNTA's cubic coefficient g3 from its two-tone current, with the model's sign
#   The model draws gm v + g3 v^3 out of the output, so the current delivered is its negative.
proc blocks::lnta_cubic {phasors} {
    lassign [dict get $phasors bb] v1 v2
    lassign [dict get $phasors ilnta] i1 i2 im3
    set reference [meas::cmul [meas::cmul $v1 $v1] [conj $v2]]
    set ratio [meas::cdiv [cscale -1.0 $im3] $reference]
    return [list [expr {4.0 / 3.0 * [lindex $ratio 0]}] [expr {4.0 / 3.0 * [lindex $ratio 1]}]]
}
