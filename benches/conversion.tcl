# Transient runs of the receiver at its RF input

source [file join [file dirname [file normalize [info script]]] held.tcl]

# Single tone at LO+20 MHz, 150 ns to settle, then a coherent 50 ns window
set if_freq 20e6
set settle 150e-9
set window 50e-9
set tone_dbm -40.0

# Return the transient deck of rx at one LO frequency, with a tone at each IF given
proc conv_deck {name lo_freq code vg ifs} {
    global settle window tone_dbm
    set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** ($tone_dbm / 10.0))}]
    set vdd $bench::vdd

    set lines [list "rx conversion at [expr {$lo_freq / 1e9}] GHz LO" [bench::preamble]]
    lappend lines "xrx rfp rfn lo0 lo1 lo2 lo3 outip outin outqp outqn d0 d1 d2 d3 vdd 0 rx"
    lappend lines "vdd vdd 0 dc $vdd" [bench::code_sources $code]

    # four 25 % LO phases, gates started at their switching average
    lappend lines {*}[held::lo_lines [expr {1.0 / $lo_freq}] xrx.g $vg]

    # floating 100 ohm source, one sine a tone in series
    set node rfa
    foreach if_tone $ifs {
        set next rf[incr count]
        lappend lines "vrf$count $node $next dc 0 sin(0 $emf [expr {$lo_freq + $if_tone}])"
        set node $next
    }
    lappend lines "rsp $node rfs 50" "vsense rfs rfp dc 0" "rsn rfa rfn 50"
    foreach node {outip outin outqp outqn} {
        lappend lines "cload$node $node 0 0.5p"
    }

    lappend lines ".options method=gear reltol=1e-4" ".control" "set num_threads=1"
    lappend lines "tran 5p [expr {$settle + $window}] $settle" "linearize"
    lappend lines "wrdata $name.txt v(rfp) v(rfn) i(vsense) v(outip) v(outin) v(outqp) v(outqn) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3) v(xrx.vg) i(vdd)"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Return the waveforms written by the transient deck of that name, as a dict of lists
proc conv_read {deck} {
    set columns [meas::read_columns [file join $bench::dir $deck.txt] 26]
    set times [lindex $columns 0]
    set names {rfp rfn iin outip outin outqp outqn g0 g1 g2 g3 vg idd}
    foreach name $names index {1 3 5 7 9 11 13 15 17 19 21 23 25} {
        set wave($name) [lindex $columns $index]
    }
    foreach pair {{vin rfp rfn} {outi outip outin} {outq outqp outqn}} {
        lassign $pair name plus minus
        set wave($name) [lmap a $wave($plus) b $wave($minus) {expr {$a - $b}}]
    }
    set wave(time) $times
    return [array get wave]
}

# Return the waveforms of one transient run, as a dict of lists
proc conv_waves {lo_freq code vg ifs} {
    bench::progress "transient at [expr {$lo_freq / 1e9}] GHz LO, code $code, tones at $ifs Hz"
    bench::run conv [conv_deck conv $lo_freq $code $vg $ifs]
    return [conv_read conv]
}

# Return the figures of one single-tone run, from its waveforms, as a dict
proc conv_figures {lo_freq waves} {
    global if_freq settle window
    array set wave $waves
    set times $wave(time)
    set t0 $settle
    set t1 [expr {$settle + $window}]
    set rf_freq [expr {$lo_freq + $if_freq}]

    set vin [meas::dft_bin $times $wave(vin) $rf_freq $t0 $t1]
    set iin [meas::dft_bin $times $wave(iin) $rf_freq $t0 $t1]
    set outi [meas::dft_bin $times $wave(outi) $if_freq $t0 $t1]
    set outq [meas::dft_bin $times $wave(outq) $if_freq $t0 $t1]

    set vg_mean [meas::window_mean $times $wave(vg) $t0 $t1]
    set gate_error {}
    foreach gate {g0 g1 g2 g3} {
        dict set gate_error $gate [expr {abs([meas::window_mean $times $wave($gate) $t0 $t1] - $vg_mean) * 1e3}]
    }

    dict set figures gain_db [meas::db20 [expr {[meas::mag $outi] / [meas::mag $vin]}]]
    dict set figures gain_q_db [meas::db20 [expr {[meas::mag $outq] / [meas::mag $vin]}]]
    dict set figures iq_phase_deg [meas::wrap_deg [expr {[meas::phase_deg $outq] - [meas::phase_deg $outi]}]]
    dict set figures s11_db [meas::s11_db $vin $iin 100.0]
    dict set figures power_mw [expr {-[meas::window_mean $times $wave(idd) $t0 $t1] * $bench::vdd * 1e3}]
    dict set figures gate_dc_error_mv [lindex [meas::worst_max $gate_error] 0]
    return $figures
}
