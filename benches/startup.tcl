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

# Fill in the deck and run it
set template [bench::read_file [file join $bench::root benches startup.spice]]
set deck [string map [list @PREAMBLE@ [bench::preamble] {*}$nodes] $template]
set log [bench::run startup $deck]
bench::figure cm_error_mv [bench::logged $log cm_error_mv]
bench::figure lnta_current_error_pct [bench::logged $log lnta_current_error_pct]
