# Conversion bench: gain, S11 and power from a transient of rx

source [file join [file dirname [file normalize [info script]]] conversion.tcl]

set mode [lindex $argv 0]

# the two-tone record: tones at LO+20 and LO+30 MHz, IM3 at LO+10 MHz, 100 ns window, with the
# recorded runs' 150 ns of settling, 5 ps steps and reltol 1e-4, because the IM3 lies 80 dB down
if {$mode eq "twotone"} {
    set window 100e-9
    set tone_dbm -30.0
    set settle 150e-9
    set step_max 5e-12
    set tolerances "reltol=1e-4"
}

# the trim pilot needs a whole period at 10 MHz
if {$mode eq ""} {
    set window $pilot_window
}

bench::setup
bench::progress "conversion bench at $bench::corner"

# Find the code as the start-up trim would
lassign [held::reference] rsw rsw_held rsw_switching vg vcm offset vth
lassign [held::search $rsw] code

# Return the input IP3 of the two-tone run from the I output, and the phase of its IM3 against the tones
proc twotone_run {code vg} {
    global settle window tone_dbm
    array set wave [conv_waves 1e9 $code $vg {20e6 30e6}]
    set t0 $settle
    set t1 [expr {$settle + $window}]
    set tones [meas::two_tone $wave(time) $wave(outi) 20e6 30e6 $t0 $t1]
    lassign $tones fundamental upper im3
    bench::progress "tone [format %.4g [meas::mag $fundamental]] V, IM3 [format %.4g [meas::mag $im3]] V at the I output"
    return [list [meas::iip3_dbm $tone_dbm [meas::mag $fundamental] [meas::mag $im3]] [meas::im3_phase {*}$tones]]
}

if {$mode eq "twotone"} {
    bench::figure code $code %d
    lassign [twotone_run $code $vg] iip3 phase
    bench::figure iip3_transistor_dbm $iip3
    bench::figure im3_phase_deg $phase
    return
}

if {$mode eq "2g"} {
    # the 1 GHz and 2 GHz transients are independent, so they run at once
    bench::progress "transients at 1 and 2 GHz LO at once, code $code, tone at $if_freq Hz"
    bench::run_together [dict create \
        conv1g [conv_deck conv1g 1e9 $code $vg [list $if_freq]] \
        conv2g [conv_deck conv2g 2e9 $code $vg [list $if_freq]]]
    set figures [conv_figures 1e9 [conv_read conv1g]]
    set fast [conv_figures 2e9 [conv_read conv2g]]
    bench::figure gain_1g_db [dict get $figures gain_db]
    bench::figure gain_2g_db [dict get $fast gain_db]
    bench::figure gain_delta_db [expr {abs([dict get $fast gain_db] - [dict get $figures gain_db])}]
} else {
    # the receiver with the pilot, and the held receiver's pilot at every code, at once
    bench::progress "transient at 1 GHz LO, code $code, tone at $if_freq Hz, pilot at $pilot_freq Hz; held pilot sweep"
    lassign [held::pilot "dc 0 ac 1"] extra core
    bench::run_together [dict create \
        conv [conv_deck conv 1e9 $code $vg [list $if_freq] 1] \
        pilot_sweep [held::deck "held receiver with the pilot across RB" 0 $rsw [held::pilot_sweep_body $pilot_freq] $core $extra]]
    set waves [conv_read conv]
    set figures [conv_figures 1e9 $waves]
    bench::figure code $code %d
    dict for {name value} $figures {
        bench::figure $name $value
    }
    bench::figure switch_overdrive_v [conv_overdrive $waves $vth]

    # the switching null from the pilot at the code found, scaled over the codes by the held aux outputs
    set sweep [held::pilot_read [file join $bench::dir pilot_sweep.log]]
    lassign [conv_pilot $waves] main aux
    set reference [dict get $sweep $code aux]
    set mains {}
    set auxes {}
    set switching_auxes {}
    dict for {step outputs} $sweep {
        lappend mains [dict get $outputs main]
        lappend auxes [dict get $outputs aux]
        lappend switching_auxes [meas::cmul $aux [meas::cdiv [dict get $outputs aux] $reference]]
    }
    set held_null [meas::null_code $mains $auxes]
    set switching_null [meas::null_code [lrepeat 16 $main] $switching_auxes]
    bench::progress "pilot at code $code: main [format %.4g [meas::mag $main]] V, aux [format %.4g [meas::mag $aux]] V, aux/main phase [format %.2f [expr {[meas::phase_deg $aux] - [meas::phase_deg $main]}]] deg"
    bench::figure held_null $held_null
    bench::figure switching_null $switching_null
    bench::figure code_error [expr {abs($held_null - $switching_null)}]
}
