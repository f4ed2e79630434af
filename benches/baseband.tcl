# Runs of the baseband model

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval model {
    variable tone_dbm -30.0
    variable source_ohm 100.0
    variable load 0.5p
    # trial values of the terms that are set by comparing model runs with the transistors
    variable trial {k3m 1.0 k3a 1.0 enm 1e-9 ena 1e-9}
    variable slice_names {rb rf1 cf1 a0m f1m f2m k3m cinm enm fcm rf2 cf2 a0a f1a f2a k3a cina ena fca gm g3 cinl coutl goutl inl fcl rcomb}
    variable mixer_names {k phi rsw rs crf flo s3 s3q cn}
}

# Return the .spiceinit lines that load the model's compiled modules
proc model::osdi_lines {} {
    set lines {}
    foreach module {mixer_bb opamp_bb lnta_bb} {
        set path [file join $bench::root build model $module.osdi]
        if {![file readable $path]} {
            error "model: $path is missing (run make model)"
        }
        lappend lines "osdi $path"
    }
    return $lines
}

# Return the parameter words of an instance for the names given
proc model::words {parameters names} {
    set words {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model: parameter $name has no value"
        }
        set value [dict get $parameters $name]
        if {![meas::finite $value]} {
            error "model: parameter $name is '$value'"
        }
        lappend words "$name=[format %.8g $value]"
    }
    return [join $words]
}

# Return the common head of a model deck
proc model::head {title} {
    return [join [list $title \
        ".include [file join $bench::root model channel.spice]" \
        ".temp [bench::env SIGNOFF_TEMP]"] \n]
}

# Return the deck of the model's slice driven with the baseband voltage that the transistor slice saw,
# given as a list of frequency and one side's phasor
proc model::slice_deck {prefix parameters drive} {
    variable slice_names
    variable load
    set lines [list [head "model slice, $prefix"]]
    lappend lines "xs bbp bbn outp outn mainp mainn auxp auxn slice_bb [words $parameters $slice_names]"

    # A cos(w t + phase) is the source's A sin(w t + phase + 90)
    foreach side {p n} sign {1 -1} acphase {0 180} {
        set node 0
        set count 0
        foreach {freq phasor} $drive {
            incr count
            set amplitude [expr {$sign * [meas::mag $phasor]}]
            set phase [expr {[meas::phase_deg $phasor] + 90.0}]
            set spec "sin(0 $amplitude $freq 0 0 $phase)"
            if {$count == 1} {
                set spec "ac 0.5 $acphase $spec"
            }
            set next [expr {$count == [llength $drive] / 2 ? "bb$side" : "s$side$count"}]
            lappend lines "vbb$side$count $next $node dc 0 $spec"
            set node $next
        }
    }
    lappend lines "cloadp outp 0 $load" "cloadn outn 0 $load" \
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14" ".control" "set num_threads=1"
    lappend lines "ac lin 1 $blocks::if_freq $blocks::if_freq" "wrdata ${prefix}_ac.txt v(mainp) v(mainn) v(auxp) v(auxn) v(bbp) v(bbn)"
    foreach {name output} {main v(mainp,mainn) aux v(auxp,auxn)} {
        foreach freq $blocks::noise_freqs {
            lappend lines "noise $output vbbp1 lin 1 $freq $freq" "wrdata ${prefix}_noise_${name}_[format %g $freq].txt onoise_spectrum"
        }
    }
    lappend lines "tran 0.05n [expr {$blocks::settle + $blocks::window}] 0 0.05n" "linearize" \
        "wrdata ${prefix}_tran.txt v(bbp) v(bbn) v(mainp) v(mainn) v(auxp) v(auxn)" ".endc" ".end"
    return [join $lines \n]
}

# Return the lines of the model receiver and its complex-envelope source with a tone at each IF,
# -30 dBm available each from 100 ohm at 290 K
proc model::rx_lines {parameters ifs {ac 0}} {
    variable slice_names
    variable mixer_names
    variable tone_dbm
    variable source_ohm
    variable load
    set emf [expr {sqrt(8.0 * $source_ohm * 1e-3 * 10.0 ** ($tone_dbm / 10.0))}]
    set lines [list "xrx xi xq outip outin outqp outqn rx_bb [words $parameters [concat $mixer_names $slice_names]]"]

    # the envelope E exp(j w t): E cos on the I rail, E sin on the Q rail
    foreach rail {i q} phase {90 0} acphase {0 -90} {
        set node 0
        set count 0
        foreach tone $ifs {
            set next e$rail[incr count]
            set spec "sin(0 $emf $tone 0 0 $phase)"
            if {$ac && $count == 1} {
                set spec "ac $emf $acphase $spec"
            }
            lappend lines "ve$rail$count $next $node dc 0 $spec"
            set node $next
        }
        lappend lines [meas::reference_resistor rs$rail $node x$rail $source_ohm [bench::env SIGNOFF_TEMP]]
    }
    foreach node {outip outin outqp outqn} {
        lappend lines "cload$node $node 0 $load"
    }
    return $lines
}

# Return the AC deck of the model receiver over the IFs given
proc model::gain_deck {parameters ifs} {
    set lines [list [head "model receiver gain"] {*}[rx_lines $parameters {20e6} 1]]
    lappend lines ".control" "set num_threads=1"
    foreach freq $ifs {
        lappend lines "ac lin 1 $freq $freq" "wrdata gain_[format %g $freq].txt v(xi) v(xq) v(outip) v(outin)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Return the phasors {port out} of the model's AC run at one IF: the RF voltage at LO + IF, which is
# the envelope's component at +IF, (XI + j XQ) / 2, and the I output
proc model::gain_point {freq} {
    lassign [blocks::ac_point gain_[format %g $freq] 4] xi xq outp outn
    return [list [meas::cscale 0.5 [meas::cadd $xi [meas::cmul {0.0 1.0} $xq]]] [meas::csub $outp $outn]]
}

# Return the conversion gain in dB of the model at one IF: I output against the RF port voltage
proc model::gain_at {freq} {
    lassign [gain_point $freq] port out
    return [meas::db20 [expr {[meas::mag $out] / [meas::mag $port]}]]
}

# Return S11 in dB of the model at one IF, from the RF port's envelope voltage and the source's EMF
proc model::s11_at {freq} {
    variable tone_dbm
    variable source_ohm
    set emf [expr {sqrt(8.0 * $source_ohm * 1e-3 * 10.0 ** ($tone_dbm / 10.0))}]
    lassign [gain_point $freq] port
    set current [meas::cscale [expr {1.0 / $source_ohm}] [meas::csub [list $emf 0.0] $port]]
    return [meas::s11_db $port $current $source_ohm]
}

# Return the two-tone deck of the model receiver with tones at f1 and f2
proc model::tone_deck {parameters f1 f2 settle window step} {
    set lines [list [head "model receiver two-tone at $f1 and $f2 Hz"] {*}[rx_lines $parameters [list $f1 $f2]]]
    lappend lines ".options reltol=1e-6 vntol=1e-9" ".control" "set num_threads=1" \
        "tran $step [expr {$settle + $window}] 0 $step" "linearize" \
        "wrdata tone_[format %g $f1]_[format %g $f2].txt v(outip) v(outin)" ".endc" ".end"
    return [join $lines \n]
}

# Return {iip3 phase} of the model from a two-tone deck's I output, with the phase of its IM3 against
# the tones (0 for an expansive and 180 degrees for a compressive third order)
proc model::tone_iip3 {f1 f2 settle window} {
    variable tone_dbm
    set columns [meas::read_columns [file join $bench::dir tone_[format %g $f1]_[format %g $f2].txt] 4]
    set times [lindex $columns 0]
    set out [lmap a [lindex $columns 1] b [lindex $columns 3] {expr {$a - $b}}]
    set tones [meas::two_tone $times $out $f1 $f2 $settle [expr {$settle + $window}]]
    return [list [meas::iip3_dbm $tone_dbm [meas::mag [lindex $tones 0]] [meas::mag [lindex $tones 2]]] [meas::im3_phase {*}$tones]]
}

# Return the per-side IM3 phasors {main aux} of a model slice run
proc model::slice_im3 {prefix} {
    lassign $blocks::tones f1 f2
    set columns [meas::read_columns [file join $bench::dir ${prefix}_tran.txt] 12]
    set times [lindex $columns 0]
    set t0 $blocks::settle
    set t1 [expr {$t0 + $blocks::window}]
    set result {}
    foreach {name plus minus} {main 5 7 aux 9 11} {
        set wave [lmap a [lindex $columns $plus] b [lindex $columns $minus] {expr {($a - $b) / 2.0}}]
        lappend result [meas::dft_bin $times $wave [expr {2.0 * $f1 - $f2}] $t0 $t1]
    }
    return $result
}

# Return the per-side gains {main aux} of a model slice run at the IF, against the bb drive
proc model::slice_gains {prefix} {
    lassign [blocks::ac_point ${prefix}_ac 6] mainp mainn auxp auxn bbp bbn
    set bb [meas::csub $bbp $bbn]
    return [list [meas::cdiv [meas::csub $mainp $mainn] $bb] [meas::cdiv [meas::csub $auxp $auxn] $bb]]
}
