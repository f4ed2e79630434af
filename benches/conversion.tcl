# Transient runs of the receiver at its RF input

source [file join [file dirname [file normalize [info script]]] held.tcl]

# Single tone at LO+20 MHz, 25 ns to settle, then a coherent window of 50 ns, or of 100 ns with the pilot
set if_freq 20e6
set settle 25e-9
set window 50e-9
set pilot_window 100e-9
set tone_dbm -40.0

# Pilot across RB of the I slice at the noise figure's IF, one period of its window
set pilot_freq 10e6
set pilot_amp 20e-6

# Step ceiling and tolerances of the receiver transients
#   The LO edges are breakpoints, so the truncation tolerance rather than the ceiling sets the step
#   between them; trtol 15 halves the time and moves the gain by 0.02 dB against the default of 7.
set step_max 25e-12
set tolerances "reltol=1e-3 trtol=15"

# Return the transient deck of rx at one LO frequency, with a tone at each IF given
#   With pilot set, the I slice carries the pilot current across RB of both halves.
proc conv_deck {name lo_freq code vg ifs {pilot 0}} {
    global settle window tone_dbm pilot_freq pilot_amp step_max tolerances
    set emf [expr {sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** ($tone_dbm / 10.0))}]
    set vdd $bench::vdd

    set lines [list "rx conversion at [expr {$lo_freq / 1e9}] GHz LO" [bench::preamble]]
    set top rx
    if {$pilot} {
        lappend lines [lindex [held::pilot "dc 0 sin(0 $pilot_amp $pilot_freq)"] 0]
        set top rx_pilot
    }
    lappend lines "xrx rfp rfn lo0 lo1 lo2 lo3 outip outin outqp outqn d0 d1 d2 d3 vdd 0 $top"
    lappend lines "vdd vdd 0 dc $vdd" [bench::code_sources $code]

    # four 25 % LO phases, gates started at their low level VG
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

    lappend lines ".options method=gear $tolerances" ".control" "set num_threads=1"
    lappend lines "tran 5p [expr {$settle + $window}] $settle $step_max" "linearize"
    lappend lines "wrdata $name.txt v(rfp) v(rfn) i(vsense) v(outip) v(outin) v(outqp) v(outqn) v(xrx.g0) v(xrx.g1) v(xrx.g2) v(xrx.g3) v(xrx.vg) i(vdd) v(xrx.xcore.mainip) v(xrx.xcore.mainin) v(xrx.xcore.auxip) v(xrx.xcore.auxin) v(xrx.xcore.bbip) v(xrx.xcore.bbin)"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Return the waveforms written by the transient deck of that name, as a dict of lists
proc conv_read {deck} {
    set names {rfp rfn iin outip outin outqp outqn g0 g1 g2 g3 vg idd mainip mainin auxip auxin bbip bbin}
    set columns [meas::read_columns [file join $bench::dir $deck.txt] [expr {2 * [llength $names]}]]
    set times [lindex $columns 0]
    foreach name $names {
        set wave($name) [lindex $columns [incr index]]
        incr index
    }
    foreach pair {{vin rfp rfn} {outi outip outin} {outq outqp outqn} {main mainip mainin} {aux auxip auxin}} {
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

# Return {main aux} complex amplitudes of the pilot at the I slice's differential outputs
proc conv_pilot {waves} {
    global settle window pilot_freq
    array set wave $waves
    set t1 [expr {$settle + $window}]
    return [list \
        [meas::dft_bin $wave(time) $wave(main) $pilot_freq $settle $t1] \
        [meas::dft_bin $wave(time) $wave(aux) $pilot_freq $settle $t1]]
}

# Return the on-level overdrive of the I switches over the window: the mean of each gate's samples
# above its mid level, less the baseband nodes' mean and the switches' threshold
proc conv_overdrive {waves vth} {
    global settle window
    array set wave $waves
    set t1 [expr {$settle + $window}]
    set channel [expr {([meas::window_mean $wave(time) $wave(bbip) $settle $t1] + [meas::window_mean $wave(time) $wave(bbin) $settle $t1]) / 2.0}]
    set levels {}
    foreach gate {g0 g2} {
        dict set levels $gate [meas::high_level $wave(time) $wave($gate) $settle $t1]
    }
    lassign [meas::worst_min $levels] level
    return [expr {$level - $channel - $vth}]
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

    dict set figures gain_db [meas::db20 [expr {[meas::mag $outi] / [meas::mag $vin]}]]
    dict set figures gain_q_db [meas::db20 [expr {[meas::mag $outq] / [meas::mag $vin]}]]
    dict set figures iq_phase_deg [meas::wrap_deg [expr {[meas::phase_deg $outq] - [meas::phase_deg $outi]}]]
    dict set figures s11_db [meas::s11_db $vin $iin 100.0]
    dict set figures power_mw [expr {-[meas::window_mean $times $wave(idd) $t0 $t1] * $bench::vdd * 1e3}]
    return $figures
}
