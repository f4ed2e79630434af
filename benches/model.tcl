# Model bench: block runs, the baseband model, and the transistor receiver beside it

source [file join [file dirname [file normalize [info script]]] conversion.tcl]
source [file join [file dirname [file normalize [info script]]] baseband.tcl]
source [file join [file dirname [file normalize [info script]]] distortion.tcl]

bench::setup
bench::progress "model bench at $bench::corner"

# Load the model's modules with the kit's
set handle [open [file join $bench::dir .spiceinit] a]
puts $handle [join [model::osdi_lines] \n]
close $handle

# Find the code as the start-up trim would
lassign [held::reference] rsw rsw_held rsw_switching vg vcm
lassign [held::search $rsw] code

# Run the transistor receiver and the block runs at once
bench::progress "transistor receiver, slice and mixer block runs at once, code $code"
set decks [dict create conv [conv_deck conv 1e9 $code $vg [list $if_freq]] \
    slice_small [blocks::slice_deck $code small] slice_tran [blocks::slice_deck $code tran] \
    mixer_tones [distortion::mixer_deck $vg $vcm]]
foreach load $blocks::loads {
    dict set decks mixer_$load [blocks::mixer_deck $load $vg $vcm]
}
bench::run_together $decks
set transistor [conv_figures 1e9 [conv_read conv]]

# Fit the mixer's baseband equivalent to both loads
set runs {}
foreach load $blocks::loads {
    lassign [blocks::mixer_phasors $load] port current vi vq
    # the envelope above the LO is (VI + j VQ) / 2 in the model's sense of Q
    set upper [meas::cscale 0.5 [meas::cadd $vi [meas::cmul {0.0 1.0} $vq]]]
    set lower [meas::cscale 0.5 [meas::csub $vi [meas::cmul {0.0 1.0} $vq]]]
    lappend runs [list $load $port $current [expr {[meas::mag $upper] >= [meas::mag $lower] ? $upper : $lower}]]
}
lassign [meas::mixer_fit $runs [expr {2.0 * $rsw_switching}] $blocks::lo_freq $blocks::if_freq] kc mixer_rsw crf cn residual
set parameters [dict create \
    k [meas::mag $kc] phi [expr {atan2([lindex $kc 1], [lindex $kc 0])}] rsw $mixer_rsw rs $model::source_ohm \
    crf $crf flo 1e9 s3 0.0 s3q 0.0 cn $cn]
bench::progress "mixer: k [format %.4f [meas::mag $kc]], rsw [format %.2f $mixer_rsw] ohm, crf [format %.3g $crf] F, cn [format %.3g $cn] F, largest residual [format %.2g $residual]"

# Take the slice's linear parameters, the LNTA's cubic term and its noise
set parameters [dict merge $parameters [blocks::slice_parameters]]
set phasors [blocks::slice_two_tone]

# Take the LNTA's linear response out of its current at 2 f1 - f2
#   The slice's BB nodes carry IM3 back from the main TIA, and gm passes it on. That part is larger
#   than the LNTA's own, so left in it gave g3 the wrong sign at tt and ss_hot.
lassign [dict get $phasors bb] bb1 bb2 bb3
lassign [dict get $phasors ilnta] lnta1 lnta2 lnta3
set own [distortion::lnta_own_im3 [dict get $parameters gm] $lnta3 $bb3]
lassign [meas::lnta_cubic [dict replace $phasors ilnta [list $lnta1 $lnta2 $own]]] g3 g3_quadrature
lassign [meas::noise_term 1.0 [blocks::noise_densities slice_noise_lnta] {0.0 0.0} {1.0 1.0} $blocks::noise_freqs] inl fcl
dict set parameters g3 $g3
dict set parameters inl $inl
dict set parameters fcl $fcl
foreach name {cinm cina coutl goutl} {
    dict set parameters $name 0.0
}

# The combiner's branches are drawn at 400 ohm; with ideal op-amp outputs in the model they only set the
# pole of the 0.5 pF load, near 800 MHz
dict set parameters rcomb 400.0
bench::progress "LNTA: gm [format %.4g [dict get $parameters gm]] S, g3 [format %.4g $g3] A/V^3 (quadrature part [format %.2g $g3_quadrature]), noise [format %.3g $inl] A/rtHz with its flicker corner at [format %.3g $fcl] Hz"

# Set the op-amps' cubic terms and noise by model runs without and with trial values
set without [dict merge $parameters {k3m 0.0 k3a 0.0 enm 0.0 fcm 0.0 ena 0.0 fca 0.0}]
set with [dict merge $without $model::trial]
lassign $blocks::tones f1 f2
lassign [dict get $phasors bb] bb1 bb2 bb3
set drive [list $f1 $bb1 $f2 $bb2 [expr {2.0 * $f1 - $f2}] $bb3]
bench::run_together [dict create \
    model_without [model::slice_deck model_without $without $drive] \
    model_with [model::slice_deck model_with $with $drive] \
    mixer_without [distortion::model_mixer_deck mixer_without $parameters] \
    mixer_with [distortion::model_mixer_deck mixer_with [dict replace $parameters s3 $distortion::trial]]]

# Set the switches' compression from the mixer's two-tone runs
#   The switches' own IM3 dominates the receiver's at ss_hot, where the LO drive has the least overdrive.
lassign [distortion::complex_term $distortion::trial \
    [distortion::im3_ratio [file join $bench::dir mixer_tones.txt] $distortion::settle [expr {$distortion::settle + $distortion::window}]] \
    [distortion::im3_ratio [file join $bench::dir mixer_without.txt] 500e-9 600e-9] \
    [distortion::im3_ratio [file join $bench::dir mixer_with.txt] 500e-9 600e-9]] s3 s3q
dict set parameters s3 $s3
dict set parameters s3q $s3q
bench::progress "mixer switches: s3 [format %.4g $s3] /V^2, s3q [format %.4g $s3q] /V^2 with $distortion::load ohm loads"

set main_im3 [lindex [dict get $phasors main] 2]
set aux_im3 [lindex [dict get $phasors aux] 2]
lassign [model::slice_im3 model_without] main_without aux_without
lassign [model::slice_im3 model_with] main_with aux_with
lassign [meas::scaled_term [dict get $model::trial k3m] $main_im3 $main_without $main_with] k3m k3m_phase
lassign [meas::scaled_term [dict get $model::trial k3a] $aux_im3 $aux_without $aux_with] k3a k3a_phase
dict set parameters k3m $k3m
dict set parameters k3a $k3a
foreach key {m a} output {main aux} {
    lassign [meas::noise_term [dict get $model::trial en$key] \
        [blocks::noise_densities slice_noise_$output] \
        [blocks::noise_densities model_without_noise_$output] \
        [blocks::noise_densities model_with_noise_$output] $blocks::noise_freqs] density corner
    dict set parameters en$key $density
    dict set parameters fc$key $corner
}
bench::progress "op-amp cubic terms: main [format %.4g $k3m] /V^2 ([format %.1f $k3m_phase] deg off), aux [format %.4g $k3a] /V^2 ([format %.1f $k3a_phase] deg off)"
bench::progress "op-amp noise: main [format %.3g [dict get $parameters enm]] V/rtHz, corner [format %.3g [dict get $parameters fcm]] Hz; aux [format %.3g [dict get $parameters ena]] V/rtHz, corner [format %.3g [dict get $parameters fca]] Hz"

# Write the parameters where the run keeps its files
set handle [open [file join $bench::dir model_parameters.txt] w]
dict for {name value} $parameters {
    puts $handle [format "%-6s %.8g" $name $value]
}
close $handle

# Check the fitted model slice against the transistor slice
bench::run_together [dict create model_fitted [model::slice_deck model_fitted $parameters $drive]]
lassign [model::slice_gains model_fitted] main_gain aux_gain
set here [blocks::slice_ac $blocks::if_freq]
set main_error [expr {[meas::db20 [meas::mag $main_gain]] - [meas::db20 [meas::mag [meas::cdiv [dict get $here main] [dict get $here bb]]]]}]
set aux_error [expr {[meas::db20 [meas::mag $aux_gain]] - [meas::db20 [meas::mag [meas::cdiv [dict get $here aux] [dict get $here bb]]]]}]
bench::progress "model slice against transistors at 20 MHz: main [format %+.3f $main_error] dB, aux [format %+.3f $aux_error] dB"

# Run the model receiver: gain over the IF, the specified two-tone and the in-band sweep
set ifs {1e6 2e6 5e6 10e6 15e6 20e6 25e6 30e6}
set pairs {20e6 30e6 2e6 3e6 4e6 5e6 7e6 8e6 10e6 11e6 13e6 14e6 16e6 17e6 19e6 20e6}
set decks [dict create gain [model::gain_deck $parameters $ifs]]
# each pair is read over one period of its spacing, its shortest coherent window
foreach {f1 f2} $pairs {
    set window [expr {1.0 / ($f2 - $f1)}]
    dict set decks tone_[format %g $f1] [model::tone_deck $parameters $f1 $f2 500e-9 $window 0.05n]
}
bench::progress "model receiver: gain at [llength $ifs] IFs and [expr {[llength $pairs] / 2}] two-tone runs"
bench::run_together $decks

set handle [open [file join $bench::dir gain_vs_if.txt] w]
foreach freq $ifs {
    puts $handle [format "%.6g %.6g" $freq [model::gain_at $freq]]
}
close $handle
set handle [open [file join $bench::dir iip3_vs_if.txt] w]
set wide {}
foreach {f1 f2} $pairs {
    set window [expr {1.0 / ($f2 - $f1)}]
    lassign [model::tone_iip3 $f1 $f2 500e-9 $window] value phase
    puts $handle [format "%.6g %.6g %.6g %.6g" [expr {2.0 * $f1 - $f2}] $f1 $f2 $value]
    if {$f1 == 20e6 && $f2 == 30e6} {
        set iip3 $value
        set im3_phase $phase
    } else {
        dict set wide "$f1 $f2" $value
    }
}
close $handle
lassign [meas::worst_min $wide] iip3_wide where_wide
bench::progress "lowest in-band IIP3 [format %.2f $iip3_wide] dBm with tones at $where_wide Hz"

set gain_model [model::gain_at 20e6]
set gain_transistor [dict get $transistor gain_db]

bench::figure code $code %d
bench::figure iip3_dbm $iip3
bench::figure iip3_wide_dbm $iip3_wide
bench::figure im3_phase_deg $im3_phase
bench::figure gain_model_db $gain_model
bench::figure gain_transistor_db $gain_transistor
bench::figure gain_error_db [expr {abs($gain_model - $gain_transistor)}]
bench::figure s11_model_db [model::s11_at 20e6]
bench::figure s11_transistor_db [dict get $transistor s11_db]
bench::figure mixer_fit_residual $residual
bench::figure slice_main_error_db $main_error
bench::figure slice_aux_error_db $aux_error
foreach name {k rsw crf cn s3 s3q rb rf1 cf1 rf2 cf2 gm g3 k3m k3a a0m f1m a0a f1a enm ena inl} {
    bench::figure model_$name [dict get $parameters $name]
}
