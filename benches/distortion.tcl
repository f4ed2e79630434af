# Third-order terms of the baseband model

namespace eval distortion {
    # per-side baseband load near RB, so that the baseband nodes swing about as far as in the receiver
    variable load 130.0
    variable tone_dbm -30.0
    variable lo_freq 1e9
    variable tones {20e6 30e6}
    variable trial 1.0
    # the mixer run settles for 50 ns, then one period of the 10 MHz spacing
    variable settle 50e-9
    variable window 100e-9
}

# Return the peak EMF of one tone, available from 100 ohm
proc distortion::emf {} {
    variable tone_dbm
    return [expr {sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** ($tone_dbm / 10.0))}]
}

# Return the deck of the switching mixer with two tones above the LO and its baseband nodes loaded to VCM
proc distortion::mixer_deck {vg vcm} {
    variable load
    variable lo_freq
    variable tones
    variable settle
    variable window
    lassign $tones f1 f2
    set emf [emf]
    set lines [list "mixer two-tone with $load ohm baseband loads" [bench::preamble]]
    lappend lines {*}[held::switching_mixer $vg {bbip bbin bbqp bbqn}] \
        "vcm cm 0 dc $vcm" \
        "vrf1 rfa rfb dc 0 sin(0 $emf [expr {$lo_freq + $f1}])" \
        "vrf2 rfb rf1 dc 0 sin(0 $emf [expr {$lo_freq + $f2}])" \
        "rsp rf1 rfp 50" "rsn rfa rfn 50"
    foreach node {bbip bbin bbqp bbqn} {
        lappend lines "rl$node $node cm $load"
    }
    lappend lines {*}[held::lo_lines [expr {1.0 / $lo_freq}] g $vg]

    lappend lines ".options method=gear reltol=1e-4" ".control" "set num_threads=1" \
        "tran 5p [expr {$settle + $window}] $settle" "linearize" "wrdata mixer_tones.txt v(bbip) v(bbin)" ".endc" ".end"
    return [join $lines \n]
}

# Return the deck of the model's mixer with the same source, tones and loads
proc distortion::model_mixer_deck {prefix parameters} {
    variable load
    variable tones
    set emf [emf]
    set lines [list "model mixer two-tone, $prefix" ".temp [bench::env SIGNOFF_TEMP]" \
        ".model mixer_$prefix mixer_bb [model::words $parameters {k phi rsw rs crf flo s3 s3q}]" \
        "nmix xi xq bbip bbin bbqp bbqn mixer_$prefix"]
    foreach node {bbip bbin bbqp bbqn} {
        lappend lines "rl$node $node 0 $load" "cn$node $node 0 [format %.8g [dict get $parameters cn]]"
    }

    # the envelope of each tone: E cos on the I rail, E sin on the Q rail
    foreach rail {i q} phase {90 0} {
        set node 0
        set count 0
        foreach tone $tones {
            set next e$rail[incr count]
            lappend lines "ve$rail$count $next $node dc 0 sin(0 $emf $tone 0 0 $phase)"
            set node $next
        }
        lappend lines "rs$rail $node x$rail [format %.8g [dict get $parameters rs]]"
    }
    lappend lines ".options reltol=1e-6 vntol=1e-9" ".control" "set num_threads=1" \
        "tran 0.05n 600n 0 0.05n" "linearize" "wrdata ${prefix}.txt v(bbip) v(bbin)" ".endc" ".end"
    return [join $lines \n]
}

# Return the IM3 of the I baseband voltage over a window, against the square of the lower tone and
# the conjugate of the upper one, so that the level and timing of the tones drop out
proc distortion::im3_ratio {path t0 t1} {
    variable tones
    lassign $tones f1 f2
    set columns [meas::read_columns $path 4]
    set wave [lmap a [lindex $columns 1] b [lindex $columns 3] {expr {$a - $b}}]
    lassign [meas::two_tone [lindex $columns 0] $wave $f1 $f2 $t0 $t1] lower upper im3
    set reference [meas::cmul [meas::cmul $lower $lower] [list [lindex $upper 0] [expr {-[lindex $upper 1]}]]]
    return [meas::cdiv $im3 $reference]
}

# Return {s3 s3q} that give the model the transistors' IM3 ratio, from model runs without and with a
# real trial value; the ratio is linear in the complex s3 + j s3q
proc distortion::complex_term {trial transistor without with} {
    set change [meas::csub $with $without]
    if {[meas::mag $change] == 0} {
        error "distortion: the trial term changed nothing"
    }
    set ratio [meas::cdiv [meas::csub $transistor $without] $change]
    set term [list [expr {$trial * [lindex $ratio 0]}] [expr {$trial * [lindex $ratio 1]}]]
    foreach value $term {
        if {![meas::finite $value]} {
            error "distortion: the compression came out as '$value'"
        }
    }
    return $term
}

# Return the LNTA's own IM3 current: the current at 2 f1 - f2 less the linear response gm V3 to the IM3
# voltage that the BB node carries. The model draws gm v + g3 v^3 out of the output, so the current
# delivered holds -gm V3.
proc distortion::lnta_own_im3 {gm current voltage} {
    if {![meas::finite $gm] || $gm <= 0} {
        error "distortion: LNTA transconductance '$gm' is not positive"
    }
    return [meas::cadd $current [list [expr {$gm * [lindex $voltage 0]}] [expr {$gm * [lindex $voltage 1]}]]]
}
