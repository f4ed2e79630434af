# LO start bench

source [file join [file dirname [file normalize [info script]]] bench.tcl]

set period 1e-9
set edge 30e-12
set rest 2e-9
set stop 40e-9
set code 8
set settle_tolerance 5e-3

bench::setup
bench::progress "LO start bench at $bench::corner"

# Map a node of a subcircuit instance to the net that it meets in the parent
#   ports: the subcircuit's ports, nodes: the instance's nodes, prefix: the instance path for inner nets
proc top_net {node ports nodes prefix} {
    set index [lsearch -exact -nocase $ports $node]
    if {$index >= 0} {
        return [lindex $nodes $index]
    }
    return "$prefix.$node"
}

# Find the mixer switches and name their terminals as nets of the deck
set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
set receiver [bench::read_file [file join $bench::root spice rx.spice]]
set rx_nodes {rfp rfn lo0 lo1 lo2 lo3 outip outin outqp outqn d0 d1 d2 d3 vdd 0}
set rx_ports [bench::ports_of $receiver rx]
lassign [bench::instance_of $receiver rx rx_core] core_name core_nodes
set core_ports [bench::ports_of $receiver rx_core]
lassign [bench::instance_of $receiver rx_core mixer] mixer_name mixer_nodes
set mixer_ports [bench::ports_of $netlist mixer]

set switches {}
foreach instance [bench::instances_of $netlist mixer sg13_lv_nmos] {
    lassign $instance name nodes
    set terminals {}
    foreach node [lrange $nodes 0 3] {
        set net [top_net $node $mixer_ports $mixer_nodes "xrx.$core_name.$mixer_name"]
        if {![string match xrx.* $net]} {
            set net [top_net $net $core_ports $core_nodes "xrx.$core_name"]
        }
        if {![string match xrx.* $net]} {
            set net [top_net $net $rx_ports $rx_nodes xrx]
        }
        lappend terminals [string tolower $net]
    }
    lappend switches [list $name {*}$terminals]
}
if {[llength $switches] != 8} {
    error "lo_start: the mixer holds [llength $switches] lv NMOS, expected 8 switches"
}
set gates [lsort -unique [lmap switch $switches {lindex $switch 2}]]
if {[llength $gates] != 4} {
    error "lo_start: the switches sit on [llength $gates] gates, expected 4"
}
set nodes [lsort -unique [lsearch -all -inline -not -exact [concat {*}[lmap switch $switches {lrange $switch 1 4}]] 0]]
bench::progress "switches [join [lmap switch $switches {lindex $switch 0}]] on gates [join $gates]"

# Write the deck: the receiver at rest, its four LO phases started after a rest
set width [expr {$period / 4.0 - $edge}]
set lines [list "rx with the LO started from rest" [bench::preamble]]
lappend lines "xrx rfp rfn lo0 lo1 lo2 lo3 outip outin outqp outqn d0 d1 d2 d3 vdd 0 rx"
lappend lines "vdd vdd 0 dc $bench::vdd" [bench::code_sources $code]
for {set phase 0} {$phase < 4} {incr phase} {
    set delay [expr {$rest + $phase * $period / 4.0}]
    lappend lines \
        "vlo$phase los$phase 0 pulse(0 $bench::vdd $delay $edge $edge $width $period)" \
        "rlo$phase los$phase lo$phase 50"
}
lappend lines "rsrc rfp rfn 100"
foreach node {outip outin outqp outqn} {
    lappend lines "cload$node $node 0 0.5p"
}
lappend lines ".options method=gear reltol=1e-3" ".control" "set num_threads=1"
set bias {xrx.vg xrx.xcore.xbias.vcm}
lappend lines "tran 10p $stop" "wrdata lo_start.txt [join [lmap node [concat $nodes $bias] {string cat v( $node )}]]"
lappend lines ".endc" ".end"

bench::progress "transient of [expr {$stop * 1e9}] ns, LO from rest at [expr {$rest * 1e9}] ns"
bench::run lo_start [join $lines \n]

# Read the waves; wrdata gives a time column before every node
set columns [meas::read_columns [file join $bench::dir lo_start.txt] [expr {2 * [llength $nodes] + 4}]]
set times [lindex $columns 0]
set waves {}
set column 1
foreach node $nodes {
    dict set waves $node [lindex $columns $column]
    incr column 2
}
bench::progress "VG [format %.4f [lindex $columns end-2 0]] V, VCM [format %.4f [lindex $columns end 0]] V at rest"
if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
    error "lo_start: the transient ended at [lindex $times end] s"
}

# Find the largest stress of every kind, with where and when
set peaks [meas::oxide_peaks $times $waves $switches]
foreach kind {vgs vgd vgb} {
    lassign [dict get $peaks $kind] value name when
    bench::progress "largest [string toupper $kind] [format %.3f $value] V on $name at [format %.2f [expr {$when * 1e9}]] ns"
}

# Check that the gate levels have settled: the last period against ten periods before
set late [expr {$stop - $period}]
set early [expr {$late - 10.0 * $period}]
foreach gate $gates {
    set drift [meas::level_drift $times [dict get $waves $gate] $period $early $late]
    lassign [meas::window_levels $times [dict get $waves $gate] $late $stop] high low
    bench::progress "$gate: [format %.3f $high] V high, [format %.3f $low] V low in the last period, [format %.1f [expr {$drift * 1e3}]] mV from ten periods before"
    if {$drift > $settle_tolerance} {
        error "lo_start: $gate has not settled ([format %.1f [expr {$drift * 1e3}]] mV over ten periods)"
    }
}

# Print the figures once settled
foreach kind {vgs vgd vgb} {
    bench::figure ${kind}_max_v [lindex [dict get $peaks $kind] 0]
}
