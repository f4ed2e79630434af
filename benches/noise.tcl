# Noise bench: DSB noise figure and RB cancellation, one phase held on

source [file join [file dirname [file normalize [info script]]] held.tcl]

bench::setup
bench::progress "noise bench at $bench::corner"

# Find the switch resistance, then the code
lassign [held::reference] rsw rsw_held rsw_switching vg vcm offset
bench::progress "VG [format %.3f $vg] V, output common mode [format %.3f $vcm] V"
lassign [held::search $rsw] code residual

# Read both outputs at the code found
set combined [meas::read_noise [file join $bench::dir search_$code.txt]]
set main [held::noise noise_main $code $rsw "v(xrx.mainip,xrx.mainin)"]
set total [dict get $combined onoise_spectrum]
set source [meas::noise_of $combined onoise_rsrc]
set nf [meas::nf_db $total $source $held::fold]
set cancel [meas::cancel_db [held::rb_noise $main] [held::rb_noise $combined]]

# Sweep RF2 over the codes on the trim array alone
set sweep {}
for {set step 0} {$step < 16} {incr step} {
    lappend sweep [bench::code_alters $step] "op" "print i(va)"
}
set deck [join [list \
    "rf2 trim array sweep" \
    [bench::preamble] \
    "xtrim a b d0 d1 d2 d3 vdd 0 rf2_trim" \
    "vdd vdd 0 dc $bench::vdd" \
    [bench::code_sources 0] \
    "va a 0 dc [expr {$vcm + 0.005}]" \
    "vb b 0 dc [expr {$vcm - 0.005}]" \
    ".control" \
    "set num_threads=1" \
    {*}$sweep \
    ".endc" \
    ".end"] \n]
set log [bench::run rf2_sweep $deck]
set handle [open $log r]
set currents [regexp -all -inline -line {^i\(va\)\s+=\s+(\S+)} [read $handle]]
close $handle
set values {}
foreach {line current} $currents {
    if {![meas::finite $current] || $current == 0} {
        error "noise: RF2 sweep printed a current of '$current'"
    }
    lappend values [expr {0.01 / abs($current)}]
}
if {[llength $values] != 16} {
    error "noise: RF2 sweep gave [llength $values] values, expected 16"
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

bench::progress "folding factor [format %.4f $held::fold] applied to the held-phase noise factor"
bench::figure code $code %d
bench::figure nf_dsb_db $nf
bench::figure rb_cancel_db $cancel
bench::figure noise_folding $held::fold
bench::figure rsw_held_ohm $rsw_held
bench::figure rsw_switching_ohm $rsw_switching
bench::figure vg_v $vg
bench::figure out_vcm_offset_mv $offset
for {set step 0} {$step < 16} {incr step} {
    bench::figure rf2_ohm_c$step [lindex $values $step]
}
bench::figure rf2_step_min_pct $step_min
bench::figure rf2_step_max_pct $step_max
