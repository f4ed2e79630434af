# Receiver with one phase held on, and the RF2 trim search

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval held {
    # LO gate coupling ratio of lo_driver, measured 0.89 to 0.92 over the corners
    variable coupling 0.9
    variable if_freq 10e6
    variable fold [expr {1.0 + 1.0 / 4.3}]
    variable edge 30e-12
    # differential drive of the switching resistance run, and the floating noise reference
    variable drive 0.2e-3
    variable reference_ohm 200.0
    # node voltages of the held operating point, set by held::operating_point
    variable nodesets {}
    variable outputs {outip outin outqp outqn xrx.mainip xrx.mainin xrx.mainqp xrx.mainqn xrx.auxip xrx.auxin xrx.auxqp xrx.auxqn}
}

# Return the deck of rx_core with G0 held on and G1 to G3 held off
#   rsw: the series resistance added per side of the floating 200 ohm reference
proc held::deck {title code rsw body {core rx_core} {extra {}}} {
    variable coupling
    variable nodesets
    return [join [list \
        $title \
        [bench::preamble] \
        $extra \
        {*}$nodesets \
        "xrx rfp rfn g0 g1 g2 g3 outip outin outqp outqn d0 d1 d2 d3 vg vdd 0 $core" \
        "vdd vdd 0 dc $bench::vdd" \
        [bench::code_sources $code] \
        "* gates held at the switching on- and off-levels" \
        "bg0 g0h 0 v = v(vg) + [expr {$coupling * $bench::vdd}]" \
        "bg1 g1h 0 v = v(vg)" \
        "bg2 g2h 0 v = v(vg)" \
        "bg3 g3h 0 v = v(vg)" \
        "rg0 g0h g0 1k noisy=0" \
        "rg1 g1h g1 1k noisy=0" \
        "rg2 g2h g2 1k noisy=0" \
        "rg3 g3h g3 1k noisy=0" \
        "* floating 4RS reference at 290 K with the added series resistance per side" \
        "rswp rfp sp $rsw" \
        [meas::reference_resistor rsrc sp sq $held::reference_ohm [bench::env SIGNOFF_TEMP]] \
        "vin sq sr dc 0 ac 1" \
        "rswn sr rfn $rsw" \
        "* output loads" \
        "cloadip outip 0 0.5p" \
        "cloadin outin 0 0.5p" \
        "cloadqp outqp 0 0.5p" \
        "cloadqn outqn 0 0.5p" \
        ".options reltol=1e-4" \
        ".control" \
        "set num_threads=1" \
        $body \
        ".endc" \
        ".end"] \n]
}

# Return the instance paths of the held G0 switches and of the I slice's RB resistors
proc held::names {} {
    variable names
    if {[info exists names]} {
        return $names
    }
    set text [bench::read_file [bench::env SIGNOFF_NETLIST]]

    set gate [lindex [bench::ports_of $text mixer] 2]
    set switches {}
    foreach instance [bench::instances_of $text mixer sg13_lv_nmos] {
        lassign $instance name nodes
        if {[string equal -nocase [lindex $nodes 1] $gate]} {
            lappend switches [string tolower "n.xrx.xmix.$name.nsg13_lv_nmos"]
        }
    }
    if {[llength $switches] == 0} {
        error "held: no mixer switch has its gate on $gate"
    }

    # RB is the rppd of tia_main on its input; the extracted slice keeps its nets as xmain_p_INM
    set schematic [bench::read_file [file join $bench::root build netlist slice.spice]]
    set input [lindex [bench::ports_of $schematic tia_main] 0]
    set inner {}
    foreach instance [bench::instances_of $schematic tia_main rppd] {
        lassign $instance name nodes
        set ends [lrange $nodes 0 1]
        if {[lsearch -exact -nocase $ends $input] >= 0} {
            lappend inner [string tolower $name] [lindex $ends [expr {[lsearch -exact -nocase $ends $input] == 0}]]
        }
    }
    if {[llength $inner] != 2} {
        error "held: tia_main holds [expr {[llength $inner] / 2}] rppd on its input $input, expected one"
    }
    lassign $inner rb node
    set resistors {}
    if {[bench::defines $text tia_main]} {
        foreach side {xmain_p xmain_n} {
            lappend resistors "$side.$rb"
        }
        set rb_ends [list $input $node]
    } else {
        foreach {side port} [list xmain_p [lindex [bench::ports_of $text slice] 0] xmain_n [lindex [bench::ports_of $text slice] 1]] {
            set found 0
            foreach instance [bench::instances_of $text slice rppd] {
                lassign $instance name nodes
                set ends [lmap end [lrange $nodes 0 1] {string tolower $end}]
                if {[lsort $ends] eq [lsort [string tolower [list $port ${side}_$node]]]} {
                    lappend resistors [string tolower $name]
                    incr found
                }
            }
            if {$found == 0} {
                error "held: the extracted slice has no rppd from $port to ${side}_$node"
            }
            lappend rb_ends $port ${side}_$node
        }
    }
    set names [list $switches $resistors $rb_ends]
    return $names
}

# Return {extra core} for a receiver core whose I slice carries a pilot current across RB of each half,
# the Norton form of RB's noise, driven by the source specification given (both halves in antiphase)
#   core is rx_core_pilot, and the extra netlist also defines rx_pilot around it.
proc held::pilot {specification} {
    lassign [names] switches resistors ends
    set text [bench::read_file [bench::env SIGNOFF_NETLIST]]
    set extra {}
    if {[bench::defines $text tia_main]} {
        # schematic view: the inner end of RB lies inside tia_main
        lassign $ends bb inner
        lappend extra \
            [bench::derive $text tia_main tia_main_pilot_p {} [list "ipilot $bb $inner $specification"]] \
            [bench::derive $text tia_main tia_main_pilot_n {} [list "ipilot $inner $bb $specification"]] \
            [bench::derive $text slice slice_pilot {{xmain_p tia_main_pilot_p "" ""} {xmain_n tia_main_pilot_n "" ""}}]
    } else {
        lassign $ends bbp innerp bbn innern
        lappend extra [bench::derive $text slice slice_pilot {} [list \
            "ipilot_p $bbp $innerp $specification" \
            "ipilot_n $innern $bbn $specification"]]
    }
    set top [bench::read_file [file join $bench::root spice rx.spice]]
    lappend extra \
        [bench::derive $top rx_core rx_core_pilot {{xslice_i slice_pilot "" ""}}] \
        [bench::derive $top rx rx_pilot {{xcore rx_core_pilot "" ""}}]
    return [list [join $extra \n] rx_core_pilot]
}

# Return the control lines that run the held receiver's pilot at one frequency over every code
proc held::pilot_sweep_body {freq} {
    set body [list "alter vin acmag=0"]
    for {set code 0} {$code < 16} {incr code} {
        lappend body [bench::code_alters $code] "ac lin 1 $freq $freq"
        foreach key {main aux} {
            lappend body \
                "let ${key}_re$code = real(v(xrx.${key}ip) - v(xrx.${key}in))" \
                "let ${key}_im$code = imag(v(xrx.${key}ip) - v(xrx.${key}in))" \
                "print ${key}_re$code" "print ${key}_im$code"
        }
    }
    return [join $body \n]
}

# Return a dict of code and {main aux}, the complex differential main and aux outputs of the I slice,
# from the log of the pilot sweep
proc held::pilot_read {log} {
    set sweep {}
    for {set code 0} {$code < 16} {incr code} {
        foreach key {main aux} {
            dict set sweep $code $key [list [bench::logged $log ${key}_re$code] [bench::logged $log ${key}_im$code]]
        }
    }
    return $sweep
}

# Keep every node voltage of the held receiver's operating point as a .nodeset for the later decks
#   Without it each operating point of the cold corners spends seconds in gmin stepping; from the nodesets
#   Newton converges at once to the same solution.
proc held::take_nodesets {path} {
    variable nodesets
    set lines {}
    foreach line [split [bench::read_file $path] \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> node value] || [string first # $node] >= 0} {
            continue
        }
        if {![meas::finite $value]} {
            error "held: the operating point gives $node as '$value'"
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] < 100} {
        error "held: $path lists only [llength $lines] node voltages"
    }
    set nodesets $lines
}

# Return {rsw vg vcm offset vth} from an operating point of the held receiver, where offset is the
# largest distance of a TIA or combined output from the VCM of bias, and vth the held switches' threshold
proc held::operating_point {} {
    variable outputs
    lassign [names] switches
    set prints {}
    foreach switch $switches {
        lappend prints "print @$switch\[gds\]" "print @$switch\[vth\]"
    }
    foreach node [concat $outputs xrx.xbias.vcm] {
        lappend prints "print v($node)"
    }
    set body [join [list "op" "print v(vg)" "print v(xrx.su)" {*}$prints "set width=1000" "print all > held_op_all.txt"] \n]
    set log [bench::run held_op [deck "held receiver operating point" 8 10 $body]]
    take_nodesets [file join $bench::dir held_op_all.txt]

    # the start-up switches short the LNTA gates, so SU must be released here
    set startup [bench::logged $log v(xrx.su)]
    if {$startup > 0.1 * $bench::vdd} {
        error "held: SU sits at $startup V at the operating point"
    }

    set resistance {}
    set threshold {}
    foreach switch $switches {
        lappend resistance [expr {1.0 / [bench::logged $log "@$switch\[gds\]"]}]
        lappend threshold [bench::logged $log "@$switch\[vth\]"]
    }
    set vcm [expr {([bench::logged $log v(outip)] + [bench::logged $log v(outin)]) / 2.0}]
    set reference [bench::logged $log v(xrx.xbias.vcm)]
    set offsets {}
    foreach node $outputs {
        dict set offsets $node [expr {abs([bench::logged $log v($node)] - $reference) * 1e3}]
    }
    lassign [meas::worst_max $offsets] offset where
    bench::progress "outputs against VCM [format %.3f $reference] V: largest [format %.1f $offset] mV at $where"
    return [list [meas::mean $resistance] [bench::logged $log v(vg)] $vcm $offset [meas::mean $threshold]]
}

# Return the deck lines of the four 25 % LO phases from 50 ohm sources, LOk in the k-th quarter, with
# each gate (named prefix0 to prefix3) started at its low level VG
proc held::lo_lines {period prefix vg} {
    variable edge
    set vdd $bench::vdd
    set width [expr {$period / 4.0 - $edge}]
    set start $vg
    set lines {}
    for {set phase 0} {$phase < 4} {incr phase} {
        set delay [expr {$phase * $period / 4.0}]
        lappend lines \
            "vlo$phase los$phase 0 pulse(0 $vdd $delay $edge $edge $width $period)" \
            "rlo$phase los$phase lo$phase 50" \
            ".ic v($prefix$phase)=$start"
    }
    return $lines
}

# Return the deck lines of the mixer on the given baseband nodes, switched by lo_driver from a VG source
proc held::switching_mixer {vg baseband} {
    return [list \
        "xmix rfp rfn g0 g1 g2 g3 [join $baseband] 0 mixer" \
        "xlo lo0 lo1 lo2 lo3 g0 g1 g2 g3 vgate vdd 0 lo_driver" \
        "vdd vdd 0 dc $bench::vdd" \
        "vgate vgate 0 dc $vg"]
}

# Return the deck of a switching quad at 1 GHz with its floating 100 ohm source and a differential DC
# current into its I baseband nodes, printing the mean differential voltage and current at the mixer
#   Each baseband node ends in a copy of RB at VCM, as the main TIA's virtual ground holds it in the
#   receiver: the quads share the RF nodes, so one side's resistance depends on how every node ends.
proc held::switching_deck {vg vcm current} {
    set lines [list "switching mixer baseband side at [format %g $current] A" [bench::preamble]]
    lappend lines {*}[switching_mixer $vg {bbip_m bbin_m bbqp bbqn}] \
        "rsrc rfp rfn 100" \
        "vsensep bbip bbip_m dc 0" \
        "vsensen bbin bbin_m dc 0" \
        "vcm cm 0 dc $vcm" \
        "ibp 0 bbip dc $current" \
        "ibn bbin 0 dc $current" \
        {*}[lo_lines 1e-9 g $vg]
    set rb [rb_model]
    foreach node {bbip bbin bbqp bbqn} {
        lappend lines "xrb$node $node cm 0 $rb"
    }
    lappend lines \
        ".options method=gear reltol=1e-3" ".control" "set num_threads=1" \
        "tran 5p 30n 20n 25p" "linearize v(bbip_m) v(bbin_m) i(vsensep) i(vsensen)" \
        "let vdiff = mean(v(bbip_m) - v(bbin_m))" "let idiff = mean(i(vsensep) - i(vsensen)) / 2" \
        "print vdiff" "print idiff" ".endc" ".end"
    return [join $lines \n]
}

# Return the model and parameters of RB's instance in tia_main, from the slice's schematic
proc held::rb_model {} {
    set schematic [bench::read_file [file join $bench::root build netlist slice.spice]]
    set input [lindex [bench::ports_of $schematic tia_main] 0]
    foreach line [bench::subckt_lines $schematic tia_main] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 4] rppd] && [lsearch -exact -nocase [lrange $words 1 2] $input] >= 0} {
            return [join [lrange $words 4 end]]
        }
    }
    error "held: tia_main has no rppd on its input $input"
}

# Return the resistance that each baseband side of the switching quad presents, with its 100 ohm
# source, as the slope between two differential drive levels
#   One drive level alone would read the switches' charge-injection offset as resistance.
proc held::switching_side {vg vcm} {
    variable drive
    set decks [dict create \
        switching_up [switching_deck $vg $vcm $drive] \
        switching_down [switching_deck $vg $vcm [expr {-$drive}]]]
    lassign [bench::run_together $decks] up down
    set differential [meas::slope_resistance [bench::logged $up idiff] [bench::logged $up vdiff] [bench::logged $down idiff] [bench::logged $down vdiff]]
    return [expr {$differential / 2.0}]
}

# Return {extra rsw_held rsw_switching vg vcm offset vth}: the series resistance per side that gives
# each baseband side of the held receiver the resistance of the switching quad
proc held::reference {} {
    variable reference_ohm
    lassign [operating_point] rsw_held vg vcm offset vth
    set side [switching_side $vg $vcm]
    set extra [expr {$side - $reference_ohm / 2.0 - $rsw_held}]
    set rsw_switching [expr {$side / 2.0 - $reference_ohm / 4.0}]
    if {$extra < 0} {
        error "held: the switching side of [format %.2f $side] ohm lies below the held one"
    }
    bench::progress "switching side [format %.2f $side] ohm, held switch [format %.2f $rsw_held] ohm, [format %.2f $extra] ohm added per side"
    return [list $extra $rsw_held $rsw_switching $vg $vcm $offset $vth]
}

# Return the noise densities at an output of the held receiver for one code
proc held::noise {name code rsw output} {
    bench::run $name [noise_deck $name $code $rsw $output]
    return [meas::read_noise [file join $bench::dir $name.txt]]
}

# Return the deck that lists the noise densities at an output of the held receiver for one code
proc held::noise_deck {name code rsw output} {
    variable if_freq
    set body [join [list \
        "noise $output vin lin 1 $if_freq $if_freq 1" \
        "setplot noise1" \
        "print all > $name.txt"] \n]
    return [deck "held receiver noise at code $code" $code $rsw $body]
}

# Return the RB noise density of the I slice in a noise listing
proc held::rb_noise {densities} {
    lassign [names] switches resistors
    set total 0.0
    foreach resistor $resistors {
        set value [meas::noise_of $densities "onoise_n.xrx.xslice_i.$resistor.nr1"]
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

# Search the code of least RB noise at the combined output, coarse then fine
proc held::search {rsw} {
    set residual {}
    set best ""
    foreach step {coarse 2 1} {
        if {$step eq "coarse"} {
            set codes {1 5 9 13}
        } else {
            set codes [list [expr {$best - $step}] [expr {$best + $step}]]
        }
        foreach code $codes {
            if {$code < 0 || $code > 15 || [dict exists $residual $code]} continue
            set densities [noise search_$code $code $rsw "v(outip,outin)"]
            dict set residual $code [rb_noise $densities]
            bench::progress "code $code: RB noise [format %.3g [dict get $residual $code]] V/rtHz at the combined output"
        }
        lassign [meas::worst_min $residual] value best
    }
    return [list $best $residual]
}
