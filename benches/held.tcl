# Receiver with one phase held on, and the RF2 trim search

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval held {
    # LO gate coupling ratio of lo_driver, measured 0.89 to 0.92 over the corners
    variable coupling 0.9
    variable if_freq 10e6
    variable fold [expr {1.0 + 1.0 / 4.3}]
    variable edge 30e-12
    variable outputs {outip outin outqp outqn xrx.mainip xrx.mainin xrx.mainqp xrx.mainqn xrx.auxip xrx.auxin xrx.auxqp xrx.auxqn}
}

# Return the deck of rx_core with G0 held on and G1 to G3 held off
#   rsw: the extra switch resistance per side of the floating 200 ohm reference
proc held::deck {title code rsw body {core rx_core} {extra {}}} {
    variable coupling
    return [join [list \
        $title \
        [bench::preamble] \
        $extra \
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
        "* floating 4RS reference at 290 K with one extra RSW per side" \
        "rswp rfp sp $rsw" \
        [meas::reference_resistor rsrc sp sq 200 [bench::env SIGNOFF_TEMP]] \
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
        }
    }
    set names [list $switches $resistors]
    return $names
}

# Return {rsw vg vcm offset} from an operating point of the held receiver, where offset is the
# largest distance of a TIA or combined output from the VCM of bias
proc held::operating_point {} {
    variable outputs
    lassign [names] switches
    set prints {}
    foreach switch $switches {
        lappend prints "print @$switch\[gds\]"
    }
    foreach node [concat $outputs xrx.xbias.vcm] {
        lappend prints "print v($node)"
    }
    set body [join [list "op" "print v(vg)" "print v(xrx.su)" {*}$prints] \n]
    set log [bench::run held_op [deck "held receiver operating point" 8 10 $body]]

    # the start-up switches short the LNTA gates, so SU must be released here
    set startup [bench::logged $log v(xrx.su)]
    if {$startup > 0.1 * $bench::vdd} {
        error "held: SU sits at $startup V at the operating point"
    }

    set resistance {}
    foreach switch $switches {
        lappend resistance [expr {1.0 / [bench::logged $log "@$switch\[gds\]"]}]
    }
    set vcm [expr {([bench::logged $log v(outip)] + [bench::logged $log v(outin)]) / 2.0}]
    set reference [bench::logged $log v(xrx.xbias.vcm)]
    set offsets {}
    foreach node $outputs {
        dict set offsets $node [expr {abs([bench::logged $log v($node)] - $reference) * 1e3}]
    }
    lassign [meas::worst_max $offsets] offset where
    bench::progress "outputs against VCM [format %.3f $reference] V: largest [format %.1f $offset] mV at $where"
    return [list [meas::mean $resistance] [bench::logged $log v(vg)] $vcm $offset]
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

# Return the switch resistance of a switching quad at 1 GHz, from the mean drop that a DC load
# current leaves on a baseband node joined to VCM half of the time
proc held::switching_rsw {vg vcm} {
    set vdd $bench::vdd
    set lines [list "switching mixer switch resistance" [bench::preamble]]
    lappend lines \
        "xmix rfp rfn g0 g1 g2 g3 bbip bbin bbqp bbqn 0 mixer" \
        "xlo lo0 lo1 lo2 lo3 g0 g1 g2 g3 vgate vdd 0 lo_driver" \
        "vdd vdd 0 dc $vdd" \
        "vgate vgate 0 dc $vg" \
        "vcm rfp 0 dc $vcm" \
        "vshort rfp rfn dc 0" \
        "ibb bbip 0 dc 1m" \
        {*}[lo_lines 1e-9 g $vg]
    lappend lines \
        ".options method=gear reltol=1e-4" ".control" "set num_threads=1" \
        "tran 5p 100n 60n 20p" "linearize v(bbip)" \
        "let rsw_switching = ($vcm - mean(v(bbip))) / 2m" "print rsw_switching" ".endc" ".end"
    set log [bench::run switching_rsw [join $lines \n]]
    return [bench::logged $log rsw_switching]
}

# Return {extra rsw_held rsw_switching vg vcm offset}: the series resistance per side that makes
# the held receiver's source resistance 2(RS + RSW) with the switching RSW
proc held::reference {} {
    lassign [operating_point] rsw_held vg vcm offset
    set rsw_switching [switching_rsw $vg $vcm]
    set extra [expr {2.0 * $rsw_switching - $rsw_held}]
    bench::progress "held switch [format %.2f $rsw_held] ohm, switching [format %.2f $rsw_switching] ohm, [format %.2f $extra] ohm added per side"
    return [list $extra $rsw_held $rsw_switching $vg $vcm $offset]
}

# Return the noise densities at an output of the held receiver for one code
proc held::noise {name code rsw output} {
    variable if_freq
    set body [join [list \
        "noise $output vin lin 1 $if_freq $if_freq 1" \
        "setplot noise1" \
        "print all > $name.txt"] \n]
    bench::run $name [deck "held receiver noise at code $code" $code $rsw $body]
    return [meas::read_noise [file join $bench::dir $name.txt]]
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
