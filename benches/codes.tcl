# Codes bench: RB noise, cancellation and noise figure at every RF2 code

source [file join [file dirname [file normalize [info script]]] held.tcl]

bench::setup
bench::progress "codes bench at $bench::corner"

# Return the held deck that lists the noise at the combined output for one code
proc combined_deck {code rsw} {
    set body [join [list \
        "noise v(outip,outin) vin lin 1 $held::if_freq $held::if_freq 1" \
        "setplot noise1" \
        "print all > code_$code.txt"] \n]
    return [held::deck "held receiver noise at code $code" $code $rsw $body]
}

# Find the switch resistance as the noise bench does
lassign [held::reference] rsw

# Run the combined output at all 16 codes, four decks at a time
set combined {}
for {set first 0} {$first < 16} {incr first 4} {
    set decks {}
    for {set code $first} {$code < $first + 4} {incr code} {
        dict set decks code_$code [combined_deck $code $rsw]
    }
    bench::run_together $decks
    for {set code $first} {$code < $first + 4} {incr code} {
        set densities [meas::read_noise [file join $bench::dir code_$code.txt]]
        dict set combined $code $densities
        bench::progress "code $code: RB noise [format %.3g [held::rb_noise $densities]] V/rtHz at the combined output"
    }
}

# Run the main output once, at the code of least RB noise
set residual [dict map {code densities} $combined {held::rb_noise $densities}]
lassign [meas::worst_min $residual] least best
set main [held::rb_noise [held::noise noise_main $best $rsw "v(xrx.mainip,xrx.mainin)"]]
bench::progress "code $best has the least RB noise; main output [format %.3g $main] V/rtHz"

# Print the figures and write the table of codes
set handle [open [file join $bench::dir codes.txt] w]
puts $handle "# code rb_noise_v_rthz rb_cancel_db nf_dsb_db"
dict for {code densities} $combined {
    set rb [dict get $residual $code]
    set cancel [meas::cancel_db $main $rb]
    set nf [meas::nf_db [dict get $densities onoise_spectrum] [meas::noise_of $densities onoise_rsrc] $held::fold]
    puts $handle [format "%d %.5g %.4g %.4g" $code $rb $cancel $nf]
    bench::figure rb_noise_c$code $rb
    bench::figure rb_cancel_db_c$code $cancel
    bench::figure nf_dsb_db_c$code $nf
}
close $handle
bench::figure code $best %d
bench::figure noise_folding $held::fold
