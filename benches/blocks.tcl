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
    # baseband loads of the mixer runs, per side, and their 50 ns window after 50 ns of settling
    variable loads {60 240}
    variable mixer_settle 50e-9
    variable mixer_window 50e-9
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
    variable mixer_settle
    variable mixer_window
    set emf [expr {sqrt(8.0 * 100.0 * 1e-7)}]
    set lines [list "mixer with $load ohm baseband loads" [bench::preamble]]
    lappend lines {*}[held::switching_mixer $vg {bbip bbin bbqp bbqn}] \
        "vcm cm 0 dc $vcm" \
        "vrf rfa rf1 dc 0 sin(0 $emf [expr {$lo_freq + $if_freq}])" \
        "rsp rf1 rfs 50" "vsense rfs rfp dc 0" "rsn rfa rfn 50"
    foreach node {bbip bbin bbqp bbqn} {
        lappend lines "rl$node $node cm $load"
    }
    lappend lines {*}[held::lo_lines [expr {1.0 / $lo_freq}] g $vg]
    lappend lines ".options method=gear reltol=1e-3" ".control" "set num_threads=1" \
        "tran 5p [expr {$mixer_settle + $mixer_window}] $mixer_settle 25p" "linearize" \
        "wrdata mixer_$load.txt v(rfp) v(rfn) i(vsense) v(bbip) v(bbin) v(bbqp) v(bbqn)" ".endc" ".end"
    return [join $lines \n]
}

# Return the phasors {x current vi vq} of one mixer run: RF port voltage and current at LO+IF,
# and the differential I and Q baseband voltages at the IF
proc blocks::mixer_phasors {load} {
    variable lo_freq
    variable if_freq
    variable mixer_settle
    variable mixer_window
    set columns [meas::read_columns [file join $bench::dir mixer_$load.txt] 14]
    set times [lindex $columns 0]
    set rf [expr {$lo_freq + $if_freq}]
    set t0 $mixer_settle
    set t1 [expr {$mixer_settle + $mixer_window}]
    set port [lmap a [lindex $columns 1] b [lindex $columns 3] {expr {$a - $b}}]
    set vi [lmap a [lindex $columns 7] b [lindex $columns 9] {expr {$a - $b}}]
    set vq [lmap a [lindex $columns 11] b [lindex $columns 13] {expr {$a - $b}}]
    return [list \
        [meas::dft_bin $times $port $rf $t0 $t1] \
        [meas::dft_bin $times [lindex $columns 5] $rf $t0 $t1] \
        [meas::dft_bin $times $vi $if_freq $t0 $t1] \
        [meas::dft_bin $times $vq $if_freq $t0 $t1]]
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
        dict set side $name [meas::cscale 0.5 [meas::csub [dict get $values $plus] [dict get $values $minus]]]
    }
    # the ideal source's current is taken out of its + node, so flip it into the slice
    dict set side isrc [meas::cscale -0.5 [meas::csub [dict get $values isrcp] [dict get $values isrcn]]]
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

# Return the model's block parameters from the slice runs, as a dict
proc blocks::slice_parameters {} {
    variable if_freq
    return [meas::slice_parameters [slice_ac 10e3] [slice_ac $if_freq] $if_freq]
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
