# Noise bench: DSB noise figure and RB cancellation, one phase held on

source [file join [file dirname [file normalize [info script]]] held.tcl]

bench::setup
bench::progress "noise bench at $bench::corner"

# Find the switch resistance, then the code
lassign [held::reference] rsw rsw_held rsw_switching vg vcm offset
bench::progress "VG [format %.3f $vg] V, output common mode [format %.3f $vcm] V"
lassign [held::search $rsw] code residual

# Sweep RF2 in place: half the aux TIAs' differential transimpedance at 1 MHz from currents into their
# inputs. The op-amp's gain there is near 60 dB and RF2 CF2 acts only above 400 MHz, so this reads RF2
# within about 0.1 % for every code, drawn or not. A common-mode drive would be fought by the bias loop.
set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
set extra [list \
    [bench::derive $netlist slice slice_inject {} [list "iinjectp 0 lntap dc 0 ac 1" "iinjectn lntan 0 dc 0 ac 1"]] \
    [bench::derive [bench::read_file [file join $bench::root spice rx.spice]] rx_core rx_core_inject [list {xslice_i slice_inject "" ""}]]]
set sweep [list "alter vin acmag=0"]
for {set step 0} {$step < 16} {incr step} {
    lappend sweep [bench::code_alters $step] "ac lin 1 1meg 1meg" "let rf2_c$step = mag(v(xrx.auxip, xrx.auxin)) / 2" "print rf2_c$step"
}

# Run the main output at the code found, with the RF2 sweep beside it; a mismatch sample judges only the
# cancellation, so its run leaves the sweep out
set decks [dict create noise_main [held::noise_deck noise_main $code $rsw "v(xrx.mainip,xrx.mainin)"]]
set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
if {!$sample} {
    dict set decks rf2_sweep [held::deck "rf2 in place over the codes" 0 $rsw [join $sweep \n] rx_core_inject [join $extra \n]]
}
bench::run_together $decks

# Read both outputs at the code found
set combined [meas::read_noise [file join $bench::dir search_$code.txt]]
set main [meas::read_noise [file join $bench::dir noise_main.txt]]
set total [dict get $combined onoise_spectrum]
set source [meas::noise_of $combined onoise_rsrc]
set nf [meas::nf_db $total $source $held::fold]
set cancel [meas::cancel_db [held::rb_noise $main] [held::rb_noise $combined]]
bench::progress "folding factor [format %.4f $held::fold] applied to the held-phase noise factor"
bench::figure code $code %d
bench::figure nf_dsb_db $nf
bench::figure rb_cancel_db $cancel
bench::figure noise_folding $held::fold
bench::figure rsw_held_ohm $rsw_held
bench::figure rsw_switching_ohm $rsw_switching
bench::figure switching_side_ohm [expr {$held::reference_ohm / 2.0 + $rsw_held + $rsw}]
bench::figure vg_v $vg
bench::figure out_vcm_offset_mv $offset
if {$sample} {
    bench::progress "mismatch sample [bench::env SIGNOFF_SEED]: RF2 sweep left out"
    return
}
set log [file join $bench::dir rf2_sweep.log]
set values {}
for {set step 0} {$step < 16} {incr step} {
    lappend values [bench::logged $log rf2_c$step]
}

# Steps in the direction of the trim, in percent
set rising [expr {[lindex $values 15] > [lindex $values 0]}]
set steps {}
for {set step 0} {$step < 15} {incr step} {
    set here [lindex $values $step]
    set next [lindex $values [expr {$step + 1}]]
    dict set steps $step [expr {($rising ? $next - $here : $here - $next) / $here * 100.0}]
}
lassign [meas::worst_min $steps] step_min
lassign [meas::worst_max $steps] step_max

for {set step 0} {$step < 16} {incr step} {
    bench::figure rf2_ohm_c$step [lindex $values $step]
}
bench::figure rf2_step_min_pct $step_min
bench::figure rf2_step_max_pct $step_max
