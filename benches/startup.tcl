# Start-up bench: the receiver after supply ramps of 100 ns, 5 us and 50 us

source [file join [file dirname [file normalize [info script]]] bench.tcl]

bench::setup
bench::progress "startup bench at $bench::corner"

# Name the LNTA source nodes as the slice's view has them: x1.n in the schematic, x1_n once extracted
set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
set joint [expr {[bench::defines $netlist lnta] ? "." : "_"}]
set nodes {}
foreach {key slice lnta} {@LNTA_SOURCE_I@ xslice_i xlnta_p @LNTA_SOURCE_Q@ xslice_q xlnta_n} {
    lappend nodes $key "xrx.xcore.$slice.$lnta${joint}sn"
}

# Run the ramps of 100 ns, 5 us and 50 us at once, one deck each
set template [bench::read_file [file join $bench::root benches startup.spice]]
set decks {}
foreach ramp {100n 5u 50u} {
    dict set decks startup_$ramp [string map [list @PREAMBLE@ [bench::preamble] @RAMPS@ $ramp {*}$nodes] $template]
}
set logs [bench::run_together $decks]

# Take the worst ramp
foreach name {cm_error_mv lnta_current_error_pct} {
    set values {}
    foreach ramp [dict keys $decks] log $logs {
        dict set values $ramp [bench::logged $log $name]
    }
    lassign [meas::worst_max $values] worst where
    bench::progress "$name worst after $where"
    bench::figure $name $worst
}
