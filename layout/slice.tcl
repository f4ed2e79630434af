# I slice layout

# drawing helpers

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack vias from metal low to metal high on pads of width x height centred on x y.
# The step to TopMetal1 takes a 1.8 um pad, since TopMetal1 is 1.64 um wide at least.
proc via {x y low high {width 0.4} {height {}}} {
    if {$height eq ""} {
        set height $width
    }
    for {set level $low} {$level < $high} {incr level} {
        set upper [expr {$level + 1}]
        if {$upper == 6} {
            rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
            continue
        }
        set dx [expr {$width / 2.0}]
        set dy [expr {$height / 2.0}]
        foreach metal [list metal$level metal$upper] {
            rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        rect via$level [expr {$x - $dx + 0.05}] [expr {$y - $dy + 0.05}] \
            [expr {$x + $dx - 0.05}] [expr {$y + $dy - 0.05}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    set ::pins($::drawing,$name) [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $layer]
}

proc start {cell} {
    load $cell
    set ::drawing $cell
}

proc finish {width height} {
    property FIXED_BBOX 0 0 [snap $width] [snap $height]
    set ::outline($::drawing) [list $width $height]
    return [list $width $height]
}

# Draw a child cell first if this session has not drawn it yet, and return its outline.
proc need {cell} {
    if {![info exists ::outline($cell)]} {
        set parent $::drawing
        puts "drawing $cell"
        $cell
        set ::drawing $parent
    }
    return $::outline($cell)
}

# Return a port box of a child placed upright at x y.
proc child_pin {cell name x y} {
    lassign $::pins($cell,$name) x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc place {cell name x y {orientation {}}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell {*}$orientation
    identify $name
}

proc device {type name x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args
}

# Cover each rppd with EXTBlock (111/0), which Magic does not write by itself.
# A cell holds one such property, so pass every resistor of the cell at once.
proc extblock {boxes} {
    set values {}
    foreach {x1 y1 x2 y2} $boxes {
        lappend values [snap [expr {$x1 - 0.18}]] [snap [expr {$y1 - 0.18}]] \
            [snap [expr {$x2 + 0.18}]] [snap [expr {$y2 + 0.18}]]
    }
    property dimension MASKHINTS_EXTBLOCK {*}$values
}

# power rail on metal1 and metal2 with a row of via1 cuts
proc rail {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect via1 [expr {$x1 + 0.3}] [expr {$middle - 0.31}] [expr {$x2 - 0.3}] [expr {$middle + 0.31}]
}

# Draw VSS at the bottom and VDD on top of a TIA part, Metal1 under Metal2.
# Metal1 stays 0.24 um off the guard rings, which join it by stubs only,
# because a ring merged into the rail is wide metal for M1.e.
proc rails {width height vdd_index vss_index} {
    rect metal1 0 0 $width 0.38
    rect metal1 0 [expr {$height - 0.38}] $width $height
    pin VSS $vss_index metal2 0 0 $width 0.55
    pin VDD $vdd_index metal2 0 [expr {$height - 0.55}] $width $height
    rect via1 0.3 0.09 [expr {$width - 0.3}] 0.29
    rect via1 0.3 [expr {$height - 0.29}] [expr {$width - 0.3}] [expr {$height - 0.09}]
}

# substrate or well tie strip under metal1
proc tap {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect [dict get {psd psc nsd nsc} $type] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# one source or drain column of a placed MOS
proc stripe {layer x from to} {
    set half [expr {$layer eq "metal1" ? 0.13 : 0.1}]
    rect $layer [expr {$x - $half}] $from [expr {$x + $half}] $to
}

# Run Metal1 at y from a Metal2 lane at x to the point to, with a via on the lane.
proc lane_tap {x y to {half 0.2}} {
    rect metal1 [expr {min($x - 0.3, $to)}] [expr {$y - $half}] [expr {max($x + 0.3, $to)}] [expr {$y + $half}]
    via $x $y 1 2
}

# kit devices

# Place an lv MOS in a guard ring whose centre line has its lower left at x y.
# Columns 0, 2 .. nf go to the rail and the odd ones are drains. The gate row
# nearer the channel between the NMOS and PMOS rows takes the gate wiring.
# Both gate rows are drawn, because without one the generator puts the ring
# too close for pSD.i and pSD.j.
proc mos {name type x y size} {
    dict with size {}
    set height [expr {$w + 1.18}]
    if {$type eq "sg13_lv_nmos"} {
        set vias {viadrn +60 viasrc -60}
        set gate [expr {$y + $height - 0.37}]
        set rail $y
        set bar [expr {$y + $height + 0.45}]
    } else {
        set vias {viadrn -60 viasrc +60}
        set gate [expr {$y + 0.37}]
        set rail [expr {$y + $height}]
        set bar [expr {$y - 0.45}]
    }
    device $type $name $x $y w $w l $l nf $nf guard 1 topc 1 botc 1 viagate 0 {*}$vias
    return [dict create name $name x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.38}] \
        width [mos_width $size] height $height \
        middle [expr {$y + $height / 2.0}] gate $gate rail $rail bar $bar]
}

proc mos_width {size} {
    return [expr {1.02 + [dict get $size nf] * ([dict get $size l] + 0.38)}]
}

proc column {device k} {
    return [expr {[dict get $device x] + 0.51 + $k * [dict get $device pitch]}]
}

proc gate_x {device k} {
    return [expr {[dict get $device x] + 0.51 + ($k + 0.5) * [dict get $device pitch]}]
}

proc right_edge {device} {
    return [expr {[dict get $device x] + [dict get $device width]}]
}

proc gate_tap {device} {
    return [expr {[dict get $device x] + 0.41}]
}

proc ring_stubs {device rail_y} {
    set y [dict get $device rail]
    foreach x [list [dict get $device x] [right_edge $device]] {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $rail_y
    }
}

# Join the gate contacts on Metal1 with a via to Metal2 inside the ring, take
# the rail columns to the Metal2 rail at rail_y and the drains to the bar.
# The far gate row is joined too, since a lone contact pad fails M1.d.
proc strap {device rail_y} {
    set nf [dict get $device nf]
    set x [dict get $device x]
    set y [dict get $device gate]
    set pad [expr {([dict get $device l] - 0.04) / 2.0}]
    set last [expr {[gate_x $device [expr {$nf - 1}]] + $pad}]
    rect metal1 [expr {$x + 0.26}] [expr {$y - 0.08}] $last [expr {$y + 0.08}]
    set far [expr {2 * [dict get $device y] + [dict get $device height] - $y}]
    rect metal1 [expr {[gate_x $device 0] - $pad}] [expr {$far - 0.08}] $last [expr {$far + 0.08}]
    rect metal1 [expr {$x + 0.26}] [expr {$y - 0.105}] [expr {$x + 0.56}] [expr {$y + 0.105}]
    rect metal2 [expr {$x + 0.31}] [expr {$y - 0.15}] [expr {$x + 0.51}] [expr {$y + 0.15}]
    rect via1 [expr {$x + 0.31}] [expr {$y - 0.1}] [expr {$x + 0.51}] [expr {$y + 0.1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set end [expr {$k % 2 ? [dict get $device bar] : $rail_y}]
        stripe metal2 [column $device $k] [dict get $device middle] $end
    }
}

# Run the drain bar on Metal2 from the first drain column to x.
proc drain_to {device x} {
    set y [dict get $device bar]
    rect metal2 [expr {[column $device 1] - 0.1}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# Run Metal2 from the gate via to x, at the gate row.
proc gate_to {device x} {
    set y [dict get $device gate]
    rect metal2 $x [expr {$y - 0.15}] [expr {[gate_tap $device] + 0.1}] [expr {$y + 0.15}]
}

# Place an lv MOS without a ring, gate contacts on one side, and return its
# diffusion edges and column centres. The generator's box includes the well or
# the poly contact, so the diffusion offset depends on the type and the side.
proc plain_mos {name type x y size gate} {
    dict with size {}
    set contacts [expr {$gate eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    device $type $name $x $y w $w l $l nf $nf {*}$contacts conn_gates 1 viagate 0 viasrc 100 viadrn 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$gate eq "top"} {
        set bottom [expr {$y1 + ([string match *pmos $type] ? 0.31 : 0.18)}]
    } else {
        set bottom [expr {$y1 + 0.37}]
    }
    set centre [expr {($x1 + $x2) / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$centre + ($k - $nf / 2.0) * ($l + 0.38)}]
    }
    return [dict create columns $columns bottom $bottom top [expr {$bottom + $w}] left $x1 right $x2]
}

# Place an rppd with the lower left of its poly at x y, upright or turned.
# The heads are at low and high, along y when upright and along x when turned.
proc rppd {name x y w l {turned 0} {vias 1}} {
    device rppd $name $x $y w $w l $l bar 0 guard 0 vias $vias
    set length [expr {$l + 0.86}]
    if {$turned} {
        set def [instance list celldef $name]
        select cell $name
        delete
        place $def $name $x $y 90
        return [dict create name $name x1 $x y1 $y x2 [expr {$x + $length}] y2 [expr {$y + $w}] \
            centre [expr {$y + $w / 2.0}] low [expr {$x + 0.15}] high [expr {$x + $length - 0.15}]]
    }
    return [dict create name $name x1 $x y1 $y x2 [expr {$x + $w}] y2 [expr {$y + $length}] \
        centre [expr {$x + $w / 2.0}] low [expr {$y + 0.15}] high [expr {$y + $length - 0.15}]]
}

proc bounds {resistor} {
    return [lmap key {x1 y1 x2 y2} {dict get $resistor $key}]
}

# Place a MIM with the lower left of its bottom plate at x y. The bottom plate
# gets a tab below its left end for a via stack that keeps 0.81 um from the MIM
# (MIM.i), and the top plate a TopMetal1 tab to a Metal5 island on the right.
proc mim {name x y w l} {
    device cap_cmim $name $x $y w $w l $l
    set right [expr {$x + $w + 1.2}]
    set island_x [expr {$right + 1.5}]
    set island_y [expr {$y + ($l + 1.2) / 2.0}]
    rect metal6 [expr {$right - 1.0}] [expr {$island_y - 1.0}] [expr {$island_x + 0.9}] [expr {$island_y + 1.0}]
    rect metal5 $x [expr {$y - 1.3}] [expr {$x + 1.5}] [expr {$y + 0.2}]
    return [dict create x $x y $y right $right top [expr {$y + $l + 1.2}] \
        bottom_x [expr {$x + 0.75}] bottom_y [expr {$y - 0.6}] \
        top_x $island_x top_y $island_y edge [expr {$island_x + 0.9}]]
}

# cells

proc opamp3 {} {
    # sizes, w per finger
    set mpf {w 3.0 l 0.35 nf 40}
    set mnf {w 2.0 l 0.35 nf 20}
    set mp1 {w 3.0 l 0.5 nf 20}
    set mn1 {w 2.0 l 0.5 nf 10}
    set mp2 {w 3.0 l 0.35 nf 8}
    set mn2 {w 2.0 l 0.35 nf 4}
    set mp3 {w 3.0 l 0.35 nf 8}
    set mn3 {w 2.0 l 0.35 nf 4}
    set cc_side 18.0
    set cc_units 2
    set rz_w 1.0
    set rz_l 2.26
    set gap 1.0

    start opamp3

    # column lines, left to right: feedforward, then the three stages
    set x_ff $gap
    set line_out [expr {$x_ff + max([mos_width $mpf], [mos_width $mnf]) + $gap / 2.0}]
    set x_1 [expr {$line_out + $gap / 2.0}]
    set line_n1 [expr {$x_1 + max([mos_width $mp1], [mos_width $mn1]) + $gap / 2.0}]
    set x_2 [expr {$line_n1 + $gap / 2.0}]
    set line_n2 [expr {$x_2 + max([mos_width $mp2], [mos_width $mn2]) + $gap / 2.0}]
    set x_3 [expr {$line_n2 + $gap / 2.0}]
    set line_right [expr {$x_3 + max([mos_width $mp3], [mos_width $mn3]) + 0.7}]
    set width [expr {$line_right + 0.2}]

    # CC units fill the room left of RZ and keep the drawn area. Their
    # height sets the row spacing, 12.2 um at least.
    set rz_length [expr {$rz_l + 0.86}]
    set rz_x [expr {$line_n2 + 0.15 - $rz_length}]
    set z_x [expr {$rz_x + 0.15}]
    set mim_right [expr {$z_x - 1.1}]
    set room [expr {$mim_right - 2.2}]
    set unit_w [expr {floor(min($cc_side, $room / $cc_units - 1.2) * 100) / 100.0}]
    set unit_l [expr {ceil($cc_side * $cc_side / $cc_units / $unit_w * 100) / 100.0}]
    set height [expr {max(12.2, $unit_l + 1.4)}]

    # transistor rows
    set nrow 0.7
    set prow [expr {$height - 0.7 - [dict get $mp1 w] - 1.18}]
    set mpf [mos xmpf sg13_lv_pmos $x_ff $prow $mpf]
    set mnf [mos xmnf sg13_lv_nmos $x_ff $nrow $mnf]
    set mp1 [mos xmp1 sg13_lv_pmos $x_1 $prow $mp1]
    set mn1 [mos xmn1 sg13_lv_nmos $x_1 $nrow $mn1]
    set mp2 [mos xmp2 sg13_lv_pmos $x_2 $prow $mp2]
    set mn2 [mos xmn2 sg13_lv_nmos $x_2 $nrow $mn2]
    set mp3 [mos xmp3 sg13_lv_pmos $x_3 $prow $mp3]
    set mn3 [mos xmn3 sg13_lv_nmos $x_3 $nrow $mn3]
    foreach device [list $mpf $mp1 $mp2 $mp3] {
        strap $device [expr {$height - 0.5}]
        ring_stubs $device [expr {$height - 0.3}]
    }
    foreach device [list $mnf $mn1 $mn2 $mn3] {
        strap $device 0.5
        ring_stubs $device 0.3
    }

    # one well over the PMOS row
    rect nwell [expr {$gap - 0.46}] [expr {$prow - 0.46}] [expr {[right_edge $mp3] + 0.46}] [expr {$height - 0.24}]
    rails $width $height 3 4

    # vertical lines between the columns
    set low [expr {[dict get $mnf gate] - 0.15}]
    set high [expr {[dict get $mpf gate] + 0.15}]
    foreach line [list $line_out $line_n1 $line_n2] {
        rect metal2 [expr {$line - 0.15}] $low [expr {$line + 0.15}] $high
    }
    rect metal2 0 $low 0.4 $high
    rect metal2 [expr {$width - 0.4}] $low $width $high

    # stage wiring
    foreach device [list $mpf $mnf] {
        gate_to $device 0.2
        drain_to $device $line_out
    }
    foreach device [list $mp1 $mn1] {
        drain_to $device $line_n1
    }
    foreach device [list $mp2 $mn2] {
        gate_to $device $line_n1
        drain_to $device $line_n2
    }
    foreach device [list $mp3 $mn3] {
        gate_to $device $line_n2
        drain_to $device $line_right
    }

    # first-stage gates meet across the channel
    set jumper [gate_tap $mn1]
    rect metal2 [expr {$jumper - 0.1}] $low [expr {$jumper + 0.1}] $high

    # channel tracks on Metal1
    set track_in 5.1
    set track_n1 5.8
    set track_out 6.5
    wire metal1 0.2 $track_in $jumper $track_in
    via 0.2 $track_in 1 2 0.3
    via $jumper $track_in 1 2 0.3
    wire metal1 $line_out $track_out $line_right $track_out
    via $line_out $track_out 1 2 0.3
    via $line_right $track_out 1 2 0.3

    # RZ across the channel, N2 end on its line
    set rz_y [expr {$nrow + [dict get $mnf height] + 1.72 - $rz_w / 2.0}]
    set rz [rppd xrz $rz_x $rz_y $rz_w $rz_l 1]
    set z_y [dict get $rz centre]
    via $z_x $z_y 2 5 0.4

    # CC as parallel units over the rows, N1 on the top plate
    set plate_right [expr {$mim_right + 0.6}]
    set plate_left [expr {$plate_right - $cc_units * ($unit_w + 1.2)}]
    set plate_y [expr {($height - $unit_l - 1.2) / 2.0}]
    for {set k 0} {$k < $cc_units} {incr k} {
        device cap_cmim xcc$k [expr {$plate_left + $k * ($unit_w + 1.2)}] $plate_y w $unit_w l $unit_l
    }
    rect metal6 [expr {$plate_left + 0.8}] [expr {$plate_y + 0.8}] \
        [expr {$plate_right - 0.8}] [expr {$plate_y + $unit_l + 0.4}]
    rect metal5 [expr {$plate_right - 0.1}] [expr {$z_y - 0.5}] [expr {$z_x + 0.45}] [expr {$z_y + 0.5}]
    set island [expr {$plate_left - 1.6}]
    rect metal6 [expr {$island - 1.0}] [expr {$track_n1 - 1.0}] [expr {$plate_left + 1.0}] [expr {$track_n1 + 1.0}]
    via $island $track_n1 1 6 0.4
    wire metal1 $island $track_n1 $line_n1 $track_n1
    via $line_n1 $track_n1 1 2 0.3

    # ports
    pin IN 1 metal2 0 [expr {$track_in - 0.5}] 0.4 [expr {$track_in + 0.5}]
    pin OUT 2 metal2 [expr {$width - 0.4}] [expr {$track_out - 0.5}] $width [expr {$track_out + 0.5}]

    extblock [bounds $rz]
    finish $width $height
}

proc rf2_trim {} {
    set r0_w 8.5
    set r0_l 21.0
    set bit_w {0.85 1.7 3.4 6.8}
    set bit_l 51.2
    set switch_fingers {4 8 16 32}
    set switch_w 4.25
    set switch_l 0.5
    set column_gap 0.8

    start rf2_trim
    set ring_y 1.5
    set bar_y [expr {$ring_y + $switch_w + 1.63}]
    set head_y [expr {$bar_y + 3.07}]
    set segment_l [expr {$bit_l / 2.0}]
    set top_y [expr {$head_y + $segment_l + 0.56}]
    set height [expr {$top_y + 2.89}]

    # resistor columns: R0, then each bit's two segments mirrored about the middle
    set poly_y [expr {$head_y - 0.15}]
    set r0 [rppd xr0 1.0 $poly_y $r0_w $r0_l 0 0]
    set boxes [bounds $r0]
    set x [expr {1.0 + $r0_w + $column_gap}]
    set heads {}
    foreach bit {3 2 1 0 0 1 2 3} half {a a a a b b b b} {
        set segment [rppd xrb$bit$half $x $poly_y [lindex $bit_w $bit] $segment_l 0 0]
        dict set segments $bit$half $segment
        lappend boxes {*}[bounds $segment]
        if {$half eq "b"} {
            lappend heads [dict get $segment centre]
        }
        set x [expr {$x + [lindex $bit_w $bit] + $column_gap}]
    }

    # switches on the VSS row, each moved right until its gate line clears the T lines
    set switches {}
    set x 1.5
    foreach bit {0 1 2 3} nf $switch_fingers {
        while {[lsearch -exact [lmap head $heads {expr {abs($x - 0.5 - $head) < 0.6}}] 1] >= 0} {
            set x [expr {$x + 0.2}]
        }
        set device [mos xms$bit sg13_lv_nmos $x $ring_y [list w $switch_w l $switch_l nf $nf]]
        lappend switches $device
        set x [expr {[right_edge $device] + 1.0}]
    }
    set width [expr {max($x - 0.3, [dict get $segments 3b x2] + 1.0)}]
    foreach device $switches {
        strap $device 0.95
        ring_stubs $device 0.3
        drain_to $device [expr {[column $device [expr {[dict get $device nf] - 1}]] + 0.1}]
    }
    rails $width $height 7 8

    # A bus under the switches
    rect metal2 0 0.8 [right_edge [lindex $switches 3]] 1.1

    # B joins the lower heads of R0 and the left segments
    set head_half 0.145
    rect metal1 [dict get $r0 x1] [expr {$head_y - $head_half}] \
        [dict get $segments 0a x2] [expr {$head_y + $head_half}]

    # each bit's two segments meet over the top, inner bits lower
    foreach bit {0 1 2 3} {
        set a [dict get $segments ${bit}a centre]
        set b [dict get $segments ${bit}b centre]
        if {$bit == 0} {
            rect metal1 $a [expr {$top_y - $head_half}] $b [expr {$top_y + $head_half}]
            continue
        }
        set level [expr {$top_y + 0.1 + 0.6 * $bit}]
        wire metal1 $a $top_y $a $level
        wire metal1 $b $top_y $b $level
        wire metal1 $a $level $b $level
    }

    # A runs up the left edge to the top of R0
    set r0_top [dict get $r0 high]
    rect metal1 0 [expr {$r0_top - $head_half}] [dict get $r0 x2] [expr {$r0_top + $head_half}]
    via 0.2 $r0_top 1 2 0.3
    pin A 1 metal2 0 0.8 0.4 [expr {$r0_top + 0.15}]

    # each Tn drops from its right segment and steps over to its switch on Metal1
    foreach bit {0 1 2 3} device $switches head_x $heads {
        via $head_x $head_y 1 2 0.3
        if {$head_x > [column $device 1] && $head_x < [column $device [expr {[dict get $device nf] - 1}]]} {
            wire metal2 $head_x $head_y $head_x $bar_y
            continue
        }
        set drop_x [expr {([dict get $device x] + [right_edge $device]) / 2.0}]
        set level [expr {$bar_y + 0.77 + 0.6 * $bit}]
        wire metal2 $head_x $head_y $head_x $level
        via $head_x $level 1 2 0.3
        wire metal1 $head_x $level $drop_x $level
        via $drop_x $level 1 2 0.3
        wire metal2 $drop_x $level $drop_x $bar_y
    }

    # gates go up the gap left of each switch to Metal3 at the top edge
    foreach bit {0 1 2 3} device $switches {
        set line [expr {[dict get $device x] - 0.5}]
        set top [expr {$height - 1.2}]
        gate_to $device $line
        wire metal2 $line [dict get $device gate] $line $top
        via $line $top 2 3 0.4
        pin D$bit [expr {$bit + 3}] metal3 [expr {$line - 0.2}] [expr {$top - 0.2}] [expr {$line + 0.2}] $height
    }

    # B leaves on Metal3 at the right edge
    set b_x [dict get $segments 3a centre]
    via $b_x $head_y 1 3 0.4
    rect metal3 $b_x [expr {$head_y - 0.2}] $width [expr {$head_y + 0.2}]
    pin B 2 metal3 [expr {$width - 0.4}] [expr {$head_y - 0.5}] $width [expr {$head_y + 0.5}]

    extblock $boxes
    finish $width $height
}

proc tia_main {} {
    set rb_w 4.0
    set rb_l 1.6
    set rf1_w 2.0
    set rf1_l 10.0
    set cf1_side 28.28

    lassign [need opamp3] amp_w amp_h
    start tia_main
    place opamp3 xamp 0 0
    lassign [child_pin opamp3 IN 0 0] in_x1 in_y1 in_x2 in_y2
    lassign [child_pin opamp3 OUT 0 0] out_x1 out_y1 out_x2 out_y2
    set width $amp_w

    # CF1 at the outer (left) edge above the op-amp
    set cap [mim xcf1 0 [expr {$amp_h + 2.0}] $cf1_side $cf1_side]
    set height [expr {[dict get $cap top] + 0.9}]

    # top rail, tied down to the op-amp rail at the right edge
    rect metal1 0 [expr {$height - 0.38}] $width $height
    pin VDD 3 metal2 0 [expr {$height - 0.55}] $width $height
    rect via1 0.3 [expr {$height - 0.29}] [expr {$width - 0.3}] [expr {$height - 0.09}]
    rect metal2 [expr {$width - 1.2}] [expr {$amp_h - 0.55}] [expr {$width - 0.6}] $height
    pin VSS 4 metal2 0 0 $width 0.55

    # RF1 and RB right of CF1, INM heads at the bottom
    set base [expr {$amp_h + 2.0}]
    set rf1 [rppd xrf1 [expr {[dict get $cap edge] + 1.5}] $base $rf1_w $rf1_l]
    set rb [rppd xrb [expr {[dict get $rf1 x2] + 2.0}] $base $rb_w $rb_l]
    set inm_y [dict get $rf1 low]
    rect metal1 [dict get $rf1 centre] [expr {$inm_y - 0.145}] [dict get $rb centre] [expr {$inm_y + 0.145}]

    # INM: op-amp input, CF1 bottom plate and the resistor heads on Metal3
    set in_y [expr {($in_y1 + $in_y2) / 2.0}]
    set inm_track [expr {$amp_h + 0.9}]
    via 0.3 $in_y 2 3 0.4
    wire metal3 0.3 $in_y 0.3 [dict get $cap bottom_y] 0.6
    via 0.3 [dict get $cap bottom_y] 3 5 0.6
    rect metal5 0 [expr {[dict get $cap bottom_y] - 0.3}] [dict get $cap bottom_x] [expr {[dict get $cap bottom_y] + 0.3}]
    wire metal3 0.3 $inm_track [dict get $rf1 centre] $inm_track 0.6
    via [dict get $rf1 centre] $inm_y 2 3 0.4
    wire metal3 [dict get $rf1 centre] $inm_track [dict get $rf1 centre] $inm_y 0.4

    # OUT: op-amp output, RF1 top and the CF1 top plate on Metal4
    set out_y [dict get $rf1 high]
    set out_x [expr {($out_x1 + $out_x2) / 2.0}]
    set pin_y [expr {($out_y1 + $out_y2) / 2.0}]
    set bus_x [expr {$width - 0.5}]
    via $out_x $pin_y 2 4 0.4
    wire metal4 $out_x $pin_y $bus_x $pin_y 0.4
    wire metal4 $bus_x $pin_y $bus_x $out_y 0.6
    wire metal4 [dict get $cap top_x] $out_y $bus_x $out_y 0.6
    via [dict get $rf1 centre] $out_y 2 4 0.4
    via [dict get $cap top_x] [dict get $cap top_y] 4 6
    wire metal4 [dict get $cap top_x] [dict get $cap top_y] [dict get $cap top_x] $out_y 0.6

    # BB leaves on Metal3 at the right edge
    set bb_y [dict get $rb high]
    via [dict get $rb centre] $bb_y 2 3 0.4
    wire metal3 [dict get $rb centre] $bb_y [expr {$width - 0.2}] $bb_y 0.4
    pin BB 1 metal3 [expr {$width - 0.4}] [expr {$bb_y - 0.5}] $width [expr {$bb_y + 0.5}]
    pin OUT 2 metal2 $out_x1 $out_y1 $out_x2 $out_y2

    extblock [concat [bounds $rf1] [bounds $rb]]
    finish $width $height
}

proc tia_aux {} {
    set cf2_side 16.7
    set route_w 1.0

    lassign [need opamp3] amp_w amp_h
    lassign [need rf2_trim] trim_w trim_h
    start tia_aux
    place opamp3 xamp 0 0
    lassign [child_pin opamp3 IN 0 0] in_x1 in_y1 in_x2 in_y2
    lassign [child_pin opamp3 OUT 0 0] out_x1 out_y1 out_x2 out_y2

    # CF2 as two halves at the outer (left) edge, one low and one high
    set half_l [expr {$cf2_side / 2.0}]
    set low [mim xcf2a 0 [expr {$amp_h + 2.0}] $cf2_side $half_l]
    set trim_x [expr {[dict get $low edge] + 0.9}]
    set trim_y [expr {$amp_h + 0.6}]
    place rf2_trim xrf2 $trim_x $trim_y
    set width [expr {max($amp_w, $trim_x + $trim_w + 3.0)}]
    set height [expr {$trim_y + $trim_h}]
    set high [mim xcf2b 0 [expr {$height - 2.1 - $half_l}] $cf2_side $half_l]

    # rails: the trim's VDD rail is part of the top edge, its VSS rail joins on Metal3
    pin VDD 7 metal2 0 [expr {$height - 0.55}] $width $height
    foreach {x1 x2} [list 0 [expr {$trim_x - 0.3}] [expr {$trim_x + $trim_w + 0.3}] $width] {
        rect metal1 $x1 [expr {$height - 0.38}] $x2 $height
        rect via1 [expr {$x1 + 0.3}] [expr {$height - 0.29}] [expr {$x2 - 0.3}] [expr {$height - 0.09}]
    }
    rect metal2 [expr {$width - 2.0}] [expr {$amp_h - 0.55}] [expr {$width - 1.4}] $height
    pin VSS 8 metal2 0 0 $width 0.55

    # run the op-amp's VDD rail out to the strap, since the trim is wider
    rect metal2 [expr {$amp_w - 0.5}] [expr {$amp_h - 0.55}] $width $amp_h

    # VSS strap under the right end of the trim, clear of the op-amp's Metal3
    set strap_x [expr {$trim_x + $trim_w - 1.9}]
    via $strap_x 0.3 2 3 0.4
    via $strap_x [expr {$trim_y + 0.3}] 2 3 0.4
    wire metal3 $strap_x 0.3 $strap_x [expr {$trim_y + 0.3}] 0.4

    # IN: op-amp input, both bottom plates and the trim's A end on Metal3
    set in_y [expr {($in_y1 + $in_y2) / 2.0}]
    via 0.3 $in_y 2 3 0.4
    wire metal3 0.3 $in_y 0.3 [dict get $high bottom_y] 0.6
    foreach cap [list $low $high] {
        via [dict get $cap bottom_x] [dict get $cap bottom_y] 3 5 0.6
        wire metal3 0.3 [dict get $cap bottom_y] [dict get $cap bottom_x] [dict get $cap bottom_y] 0.6
    }
    lassign [child_pin rf2_trim A $trim_x $trim_y] a_x1 a_y1 a_x2 a_y2
    set a_x [expr {($a_x1 + $a_x2) / 2.0}]
    set a_y [expr {([dict get $low top] + [dict get $high y]) / 2.0 - 1.0}]
    wire metal3 0.3 $a_y $a_x $a_y 0.4
    via $a_x $a_y 2 3 0.4

    # OUT: a bus up the right side, with one route to each CF2 half
    set bus_x [expr {$width - 0.5}]
    set out_x [expr {($out_x1 + $out_x2) / 2.0}]
    set out_y [expr {($out_y1 + $out_y2) / 2.0}]
    via $out_x $out_y 2 4 0.4
    wire metal4 $out_x $out_y $bus_x $out_y 0.4
    wire metal4 $bus_x $out_y $bus_x [dict get $high top_y] $route_w
    foreach cap [list $low $high] {
        via [dict get $cap top_x] [dict get $cap top_y] 4 6
        wire metal4 [dict get $cap top_x] [dict get $cap top_y] $bus_x [dict get $cap top_y] $route_w
    }
    lassign [child_pin rf2_trim B $trim_x $trim_y] b_x1 b_y1 b_x2 b_y2
    set b_y [expr {($b_y1 + $b_y2) / 2.0}]
    wire metal3 [expr {($b_x1 + $b_x2) / 2.0}] $b_y $bus_x $b_y 0.4
    via $bus_x $b_y 3 4 0.4

    # ports
    pin IN 1 metal2 $in_x1 $in_y1 $in_x2 $in_y2
    pin OUT 2 metal2 $out_x1 $out_y1 $out_x2 $out_y2
    foreach bit {0 1 2 3} {
        pin D$bit [expr {$bit + 3}] metal3 {*}[child_pin rf2_trim D$bit $trim_x $trim_y]
    }

    finish $width $height
}

proc combiner {} {
    set resistor {w 4.0 l 5.9 units 2}
    set gap 0.8
    set head 0.43
    set track 0.5
    set track_pitch 1.0
    set margin 0.6

    start combiner

    # interleave the units mirror-wise, one dummy at each end
    set units [dict get $resistor units]
    set unit_w [expr {[dict get $resistor w] / $units}]
    set unit_l [dict get $resistor l]
    set pitch [expr {$unit_w + $gap}]
    set order dummy
    for {set u 0} {$u < $units} {incr u} {
        lappend order {*}[expr {$u % 2 ? {R4 R3 R2 R1} : {R1 R2 R3 R4}}]
    }
    lappend order dummy
    set inputs {R1 AUXP R2 MAINN R3 AUXN R4 MAINP}
    set outputs {R1 OUTP R2 OUTP R3 OUTN R4 OUTN}
    set width [expr {2 * $margin + ([llength $order] - 1) * $pitch + $unit_w}]

    # rows from the bottom up
    set out_y {OUTN 2.0 OUTP 3.0}
    set res_y 4.0
    set res_top [expr {$res_y + $unit_l + 2 * $head}]
    set in_y {}
    set y [expr {$res_top + 1.4}]
    foreach net {MAINP AUXN MAINN AUXP} {
        dict set in_y $net $y
        set y [expr {$y + $track_pitch}]
    }
    set height [expr {$y - $track_pitch + 0.75}]

    # VSS rail over a substrate tie
    tap psd 0.3 0.2 [expr {$width - 0.3}] 0.8
    rail 0 0 $width 1.0

    # place the units and strap their heads to the tracks
    set bodies {}
    set column 0
    foreach role $order {
        set x [expr {$margin + $column * $pitch}]
        set centre [expr {$x + $unit_w / 2.0}]
        rppd xr$column $x $res_y $unit_w $unit_l 0 0
        lappend bodies $x [expr {$res_y + $head}] [expr {$x + $unit_w}] [expr {$res_top - $head}]
        if {$role eq "dummy"} {
            rect metal1 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] [expr {$res_top - 0.05}]
        } else {
            set top [dict get $in_y [dict get $inputs $role]]
            rect metal1 [expr {$centre - 0.5}] [expr {$res_top - 0.3}] [expr {$centre + 0.5}] [expr {$top + 0.3}]
            via $centre $top 1 2 0.82 0.4
            set bottom [dict get $out_y [dict get $outputs $role]]
            rect metal1 [expr {$centre - 0.5}] [expr {$bottom - 0.3}] [expr {$centre + 0.5}] [expr {$res_y + 0.3}]
            via $centre $bottom 1 2 0.82 0.4
        }
        incr column
    }
    extblock $bodies

    # signal tracks across the whole width, inputs labelled on the left, outputs on the right
    set index 0
    foreach net {MAINP MAINN AUXP AUXN} {
        set y [dict get $in_y $net]
        rect metal2 0 [expr {$y - $track / 2}] $width [expr {$y + $track / 2}]
        pin $net [incr index] metal2 0 [expr {$y - $track / 2}] 0.5 [expr {$y + $track / 2}]
    }
    foreach net {OUTP OUTN} {
        set y [dict get $out_y $net]
        rect metal2 0 [expr {$y - $track / 2}] $width [expr {$y + $track / 2}]
        pin $net [incr index] metal2 [expr {$width - 0.5}] [expr {$y - $track / 2}] $width [expr {$y + $track / 2}]
    }
    pin VSS [incr index] metal2 0 0 $width 1.0

    finish $width $height
}

proc lnta {} {
    # Sizes, with MOS w per finger and R3 and R4 w per unit. R1 and R2 are
    # drawn as series segments, and the MIMs as parallel units.
    set m1 {w 5.0 l 0.3 nf 80}
    set m2 {w 5.0 l 0.25 nf 120}
    set m3 {w 5.0 l 0.13 nf 4}
    set m4 {w 5.0 l 0.13 nf 1}
    set m5 {w 1.0 l 0.13 nf 1}
    set m6 {w 0.5 l 0.13 nf 1}
    set m7 {w 4.0 l 0.5 nf 1}
    set r1 {w 0.5 l 486.0 segments 12}
    set r2 {w 0.5 l 486.0 segments 12}
    set r3 {w 2.0 l 7.5 units 20}
    set r4 {w 2.0 l 7.5 units 20}
    set c1 {area 13340.25 units 16}
    set c2 {area 13340.25 units 16}
    set mim_columns 8

    set unit_gap 0.92
    set segment_pitch 1.4
    set lane_pitch 1.0
    set head 0.43

    start lnta
    set bodies {}

    # size the MIM units, each no larger than the generator allows
    foreach cap {c1 c2} {
        set units [dict get [set $cap] units]
        if {$units % $mim_columns} {
            error "$cap: $units units do not fill rows of $mim_columns"
        }
        dict set $cap side [expr {floor(sqrt([dict get [set $cap] area] / $units) * 100.0) / 100.0}]
        if {[dict get [set $cap] side] > 30.0} {
            error "$cap: units of [dict get [set $cap] side] um exceed the generator's 30 um, so raise units"
        }
        dict set $cap rows [expr {$units / $mim_columns}]
    }
    set pitch [expr {max([dict get $c1 side], [dict get $c2 side]) + 1.2 + $unit_gap}]
    set mim_left 1.0
    set mim_bottom 1.0
    set mim_right [expr {$mim_left + $mim_columns * $pitch - $unit_gap}]
    set c1_top [expr {$mim_bottom + [dict get $c1 rows] * $pitch - $unit_gap}]
    set c2_bottom [expr {$c1_top + $unit_gap}]
    set mim_top [expr {$c2_bottom + [dict get $c2 rows] * $pitch - $unit_gap}]
    set height [expr {$mim_top + 1.0}]
    set middle [expr {$c1_top + $unit_gap / 2.0}]

    # place C1 below C2 at the left edge
    set row 0
    foreach cap {c1 c2} {
        set side [dict get [set $cap] side]
        for {set r 0} {$r < [dict get [set $cap] rows]} {incr r} {
            for {set col 0} {$col < $mim_columns} {incr col} {
                device cap_cmim x${cap}_${r}_$col [expr {$mim_left + $col * $pitch}] \
                    [expr {$mim_bottom + $row * $pitch}] w $side l $side
            }
            incr row
        }
    }

    # join each capacitor's bottom plates on metal5
    rect metal5 $mim_left $mim_bottom $mim_right $c1_top
    rect metal5 $mim_left $c2_bottom $mim_right $mim_top

    # join every top plate (IN) on topmetal1
    set inset 0.8
    for {set r 0} {$r < $row} {incr r} {
        set y [expr {$mim_bottom + $r * $pitch + ($pitch - $unit_gap) / 2.0}]
        rect metal6 [expr {$mim_left + $inset}] [expr {$y - 2.0}] [expr {$mim_right - $inset}] [expr {$y + 2.0}]
    }
    set x [expr {$mim_right - ($pitch - $unit_gap) / 2.0}]
    rect metal6 [expr {$x - 2.0}] [expr {$mim_bottom + $inset}] [expr {$x + 2.0}] [expr {$mim_top - $inset}]

    # columns of the bias section, left to right
    set stack_x [expr {$mim_right + 1.5}]
    set meander_left [expr {$mim_right + 4.0}]
    set meander_width [expr {([dict get $r1 segments] - 1) * $segment_pitch + [dict get $r1 w]}]
    set lane_x {}
    set x [expr {$meander_left + $meander_width + 1.5}]
    foreach net {VBN VBP SU SUB GP GN} {
        dict set lane_x $net $x
        set x [expr {$x + $lane_pitch}]
    }
    set switch_left [expr {$x + 0.5}]
    set row_left [expr {$switch_left + 8.0}]

    # place M2 above and M1 below the OUT bus, gates facing it
    set p_bottom [expr {$middle + 3.0}]
    set p [plain_mos xm2 sg13_lv_pmos $row_left [expr {$p_bottom - 0.37}] $m2 bottom]
    set row_right [dict get $p right]
    set row_centre [expr {($row_left + $row_right) / 2.0}]
    set n_top [expr {$middle - 3.0}]
    set n_width [expr {[dict get $m1 nf] * ([dict get $m1 l] + 0.38) + 0.3}]
    set n [plain_mos xm1 sg13_lv_nmos [expr {$row_centre - $n_width / 2.0}] \
        [expr {$n_top - [dict get $m1 w] - 0.18}] $m1 top]
    set width [expr {$row_right + 3.0}]

    # rails
    rail 0 0 $width 2.0
    rail 0 [expr {$height - 2.0}] $width $height
    tap psd 0.3 0.4 [expr {$width - 0.3}] 1.6

    # OUT bus between the rows
    rect metal2 $row_left [expr {$middle - 1.0}] $width [expr {$middle + 1.0}]

    # Run drains to the OUT bus on metal2 and sources away from it on metal1.
    # The generator gives only the odd columns metal2 stripes, so those are the
    # drains, and each row has sources at both ends.
    set p_columns [dict get $p columns]
    set n_columns [dict get $n columns]
    set k 0
    foreach x $p_columns {
        if {[incr k] % 2} {
            stripe metal1 $x [expr {[dict get $p top] - 0.5}] [expr {[dict get $p top] + 0.8}]
        } else {
            stripe metal2 $x [expr {$middle + 0.5}] [expr {$p_bottom + 0.5}]
        }
    }
    set k 0
    foreach x $n_columns {
        if {[incr k] % 2} {
            stripe metal1 $x [expr {[dict get $n bottom] - 0.8}] [expr {[dict get $n bottom] + 0.5}]
        } else {
            stripe metal2 $x [expr {$n_top - 0.5}] [expr {$middle - 0.5}]
        }
    }

    # source buses on the degeneration resistor heads
    set sp_bottom [expr {[dict get $p top] + 0.67}]
    set sp_top [expr {$sp_bottom + 2.0}]
    rect metal1 [expr {[lindex $p_columns 0] - 0.13}] $sp_bottom [expr {[lindex $p_columns end] + 0.13}] $sp_top
    set sn_top [expr {[dict get $n bottom] - 0.67}]
    set sn_bottom [expr {$sn_top - 2.0}]
    rect metal1 [expr {[lindex $n_columns 0] - 0.13}] $sn_bottom [expr {[lindex $n_columns end] + 0.13}] $sn_top

    # Place R4 and R3 as rows of units strapped to their rails. The R3 row is
    # wider than M1, so its source bus is run out over the whole row. Give each
    # row one EXTBlock box, because Magic refuses a command of more than 200
    # arguments and a box for every unit would exceed that.
    foreach name {r4 r3} {
        set sizes [set $name]
        set units [dict get $sizes units]
        set unit_w [dict get $sizes w]
        set length [expr {[dict get $sizes l] + 2 * $head}]
        set span [expr {$units * $unit_w + ($units - 1) * 1.0}]
        set left [expr {$row_centre - $span / 2.0}]
        set y [expr {$name eq "r4" ? $sp_top - 0.3 : $sn_bottom + 0.3 - $length}]
        set bus [expr {$name eq "r4" ? $sp_bottom : $sn_bottom}]
        rect metal1 $left $bus [expr {$left + $span}] [expr {$bus + 2.0}]
        lappend bodies $left [expr {$y + $head}] [expr {$left + $span}] [expr {$y + $length - $head}]
        for {set u 0} {$u < $units} {incr u} {
            set x [expr {$left + $u * ($unit_w + 1.0)}]
            rppd x${name}_$u $x $y $unit_w [dict get $sizes l] 0 0
            if {$name eq "r4"} {
                rect metal1 $x [expr {$y + $length - 0.3}] [expr {$x + $unit_w}] [expr {$height - 1.0}]
            } else {
                rect metal1 $x 1.0 [expr {$x + $unit_w}] [expr {$y + 0.3}]
            }
        }
    }

    # tie the M2 well under the row, strapped to VDD at the right end
    set tap_bottom [expr {$p_bottom - 1.6}]
    tap nsd [expr {[dict get $p left] + 0.5}] $tap_bottom [expr {$row_right + 1.3}] [expr {$p_bottom - 0.9}]
    rect nwell [dict get $p left] [expr {$tap_bottom - 0.3}] [expr {$row_right + 1.8}] [expr {[dict get $p top] + 0.31}]
    set x [expr {$row_right + 0.9}]
    via $x [expr {$p_bottom - 1.25}] 1 2 0.82 0.4
    rect metal2 [expr {$x - 0.5}] [expr {$p_bottom - 1.45}] [expr {$x + 0.5}] [expr {$height - 1.0}]

    # tie the substrate above M1, strapped to VSS at the right end
    set n_right [dict get $n right]
    tap psd [dict get $n left] [expr {$n_top + 0.9}] [expr {$n_right + 1.5}] [expr {$n_top + 1.6}]
    set x [expr {$n_right + 0.9}]
    via $x [expr {$n_top + 1.25}] 1 2 0.82 0.4
    rect metal2 [expr {$x - 0.5}] 1.0 [expr {$x + 0.5}] [expr {$n_top + 1.45}]

    # run the gate lines to via stacks beside the MIM block
    set gp_y [expr {$p_bottom - 0.32}]
    set gn_y [expr {$n_top + 0.32}]
    rect metal1 [expr {$stack_x - 0.41}] [expr {$p_bottom - 0.5}] [lindex $p_columns end] [expr {$p_bottom - 0.14}]
    rect metal1 [expr {$stack_x - 0.41}] [expr {$n_top + 0.14}] [lindex $n_columns end] [expr {$n_top + 0.5}]
    foreach y [list $gp_y $gn_y] {
        via $stack_x $y 1 5 0.82 0.4
        rect metal5 [expr {$mim_right - 1.0}] [expr {$y - 0.5}] [expr {$stack_x + 0.41}] [expr {$y + 0.5}]
    }

    # bring IN from the top plates down to metal3 at the top edge
    set in_y [expr {$mim_top - ($pitch - $unit_gap) / 2.0}]
    rect metal6 [expr {$mim_right - 2.0}] [expr {$in_y - 1.0}] [expr {$stack_x + 1.0}] [expr {$in_y + 1.0}]
    rect metal5 [expr {$stack_x - 0.5}] [expr {$in_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$in_y + 0.5}]
    rect via5 [expr {$stack_x - 0.35}] [expr {$in_y - 0.35}] [expr {$stack_x + 0.35}] [expr {$in_y + 0.35}]
    via $stack_x $in_y 3 5 0.82
    rect metal3 [expr {$stack_x - 0.41}] $in_y [expr {$stack_x + 0.41}] $height

    # switch rows under the VDD rail and over the VSS rail
    set top_bottom [expr {$height - 9.5}]
    set low_bottom 5.5
    set low_top [expr {$low_bottom + [dict get $m4 w]}]

    # fold R1 above and R2 below the gate lines, both ends toward the middle
    foreach name {r1 r2} {
        set sizes [set $name]
        set segments [dict get $sizes segments]
        set seg_l [expr {round([dict get $sizes l] / $segments * 1000.0) / 1000.0}]
        set seg_w [dict get $sizes w]
        set length [expr {$seg_l + 2 * $head}]
        if {$name eq "r1"} {
            set y [expr {$gp_y + 2.8}]
            set near $y
            set far [expr {$y + $length}]
            if {$far > $top_bottom - 3.0} {
                error "r1: $segments segments of $seg_l um do not fit under the switches"
            }
        } else {
            set y [expr {$gn_y - 2.8 - $length}]
            set near [expr {$y + $length}]
            set far $y
            if {$far < $low_top + 1.5} {
                error "r2: $segments segments of $seg_l um do not fit over the switches"
            }
        }
        for {set k 0} {$k < $segments} {incr k} {
            set x [expr {$meander_left + $k * $segment_pitch}]
            rppd x${name}_$k $x $y $seg_w $seg_l 0 0
            lappend bodies $x [expr {$y + $head}] [expr {$x + $seg_w}] [expr {$y + $length - $head}]
        }

        # join the segments in series
        for {set k 0} {$k < $segments - 1} {incr k} {
            set x [expr {$meander_left + $k * $segment_pitch}]
            set edge [expr {$k % 2 ? $near : $far}]
            if {$edge == $y} {
                set y1 [expr {$edge + 0.02}]
                set y2 [expr {$edge + 0.28}]
            } else {
                set y1 [expr {$edge - 0.28}]
                set y2 [expr {$edge - 0.02}]
            }
            rect metal1 [expr {$x + 0.02}] $y1 [expr {$x + $segment_pitch + $seg_w - 0.02}] $y2
        }
        set inner [expr {$name eq "r1" ? "GN" : "GP"}]
        set outer [expr {$name eq "r1" ? "VBN" : "VBP"}]
        set step [expr {$name eq "r1" ? -1.6 : 1.6}]
        set pad_y [expr {$near + ($name eq "r1" ? 0.15 : -0.15)}]

        # take the gate end around the heads to its lane
        set x [expr {$meander_left + $seg_w / 2.0}]
        rect metal1 [expr {$x - 0.23}] $pad_y [expr {$x + 0.23}] [expr {$near + $step}]
        lane_tap [dict get $lane_x $inner] [expr {$near + $step}] [expr {$x - 0.23}]

        # take the bias end straight to its lane
        set x [expr {$meander_left + ($segments - 1) * $segment_pitch + $seg_w / 2.0}]
        lane_tap [dict get $lane_x $outer] $pad_y [expr {$x - 0.23}]
    }
    extblock $bodies

    # place M3 and M5 in a well tied under the VDD rail
    set s3 [plain_mos xm3 sg13_lv_pmos $switch_left [expr {$top_bottom - 0.37}] $m3 bottom]
    set s5 [plain_mos xm5 sg13_lv_pmos [expr {$switch_left + 4.0}] [expr {$top_bottom - 0.37}] $m5 bottom]
    rect nwell [expr {$switch_left - 0.2}] [expr {$top_bottom - 0.31}] [expr {$switch_left + 6.2}] $height
    tap nsd [expr {$switch_left + 0.3}] [expr {$height - 1.6}] [expr {$switch_left + 5.7}] [expr {$height - 0.4}]

    # connect M3 sources to VBN on metal1, drains to GN on metal2, gate to SUB
    set columns [dict get $s3 columns]
    set s3_top [dict get $s3 top]
    set k 0
    foreach x $columns {
        if {[incr k] % 2} {
            stripe metal1 $x [expr {$s3_top - 0.5}] [expr {$s3_top + 0.9}]
        } else {
            stripe metal2 $x [expr {$s3_top - 0.5}] [expr {$s3_top + 1.7}]
        }
    }
    lane_tap [dict get $lane_x VBN] [expr {$s3_top + 0.7}] [expr {[lindex $columns end] + 0.13}]
    set lane [dict get $lane_x GN]
    rect metal2 [expr {$lane - 0.2}] [expr {$s3_top + 1.3}] [expr {[lindex $columns end-1] + 0.1}] [expr {$s3_top + 1.7}]
    lane_tap [dict get $lane_x SUB] [expr {$top_bottom - 0.32}] [lindex $columns end] 0.18

    # connect M5 source up to VDD, drain down to SUB, gate to SU
    lassign [dict get $s5 columns] source drain
    stripe metal1 $source [expr {[dict get $s5 top] - 0.5}] [expr {$height - 1.0}]
    stripe metal2 $drain [expr {$top_bottom - 2.0}] [expr {$top_bottom + 0.5}]
    via $drain [expr {$top_bottom - 2.0}] 1 2
    lane_tap [dict get $lane_x SUB] [expr {$top_bottom - 2.0}] $drain
    set gate [expr {($source + $drain) / 2.0}]
    rect metal1 [expr {$gate - 0.15}] [expr {$top_bottom - 1.4}] [expr {$gate + 0.15}] [expr {$top_bottom - 0.14}]
    lane_tap [dict get $lane_x SU] [expr {$top_bottom - 1.2}] [expr {$gate + 0.15}]

    # place M4 and M6 over the VSS rail tie
    set s4 [plain_mos xm4 sg13_lv_nmos $switch_left [expr {$low_bottom - 0.18}] $m4 top]
    set s6 [plain_mos xm6 sg13_lv_nmos [expr {$switch_left + 2.0}] \
        [expr {$low_top - [dict get $m6 w] - 0.18}] $m6 top]

    # connect M4 drain to VBP on metal1, source to GP on metal2, both gates to SU
    lassign [dict get $s4 columns] drain source
    stripe metal1 $drain [expr {$low_bottom - 0.9}] [expr {$low_bottom + 0.5}]
    lane_tap [dict get $lane_x VBP] [expr {$low_bottom - 0.7}] [expr {$drain + 0.13}]
    stripe metal2 $source [expr {$low_bottom - 1.7}] [expr {$low_bottom + 0.5}]
    set lane [dict get $lane_x GP]
    rect metal2 [expr {$lane - 0.2}] [expr {$low_bottom - 1.7}] [expr {$source + 0.1}] [expr {$low_bottom - 1.3}]
    lane_tap [dict get $lane_x SU] [expr {$low_top + 0.32}] [lindex [dict get $s6 columns] end] 0.18

    # connect M6 drain to SUB under M4, source down to VSS
    lassign [dict get $s6 columns] drain source
    stripe metal1 $drain [expr {$low_bottom - 2.5}] [expr {[dict get $s6 bottom] + 0.2}]
    lane_tap [dict get $lane_x SUB] [expr {$low_bottom - 2.3}] [expr {$drain + 0.13}]
    stripe metal2 $source 1.0 [expr {[dict get $s6 top] - 0.1}]

    # place M7 over M4, gate dropped to the SU line
    set m7_bottom [expr {$low_top + 2.0}]
    set s7 [plain_mos xm7 sg13_lv_nmos $switch_left [expr {$m7_bottom - 0.37}] $m7 bottom]
    set s7_top [dict get $s7 top]
    lassign [dict get $s7 columns] drain source
    set gate [expr {($drain + $source) / 2.0}]
    rect metal1 [expr {$gate - 0.15}] [expr {$low_top + 0.14}] [expr {$gate + 0.15}] [expr {$m7_bottom - 0.14}]

    # connect M7 drain to VBN on metal1, source to GN on metal2
    stripe metal1 $drain [expr {$s7_top - 0.5}] [expr {$s7_top + 0.9}]
    lane_tap [dict get $lane_x VBN] [expr {$s7_top + 0.7}] [expr {$drain + 0.13}]
    stripe metal2 $source [expr {$s7_top - 0.5}] [expr {$s7_top + 1.7}]
    set lane [dict get $lane_x GN]
    rect metal2 [expr {$lane - 0.2}] [expr {$s7_top + 1.3}] [expr {$source + 0.1}] [expr {$s7_top + 1.7}]

    # vertical lanes on metal2
    set lane_ends [dict create \
        VBN [list 2.6 [expr {$s3_top + 0.7}]] \
        VBP [list 2.6 [expr {$gn_y - 2.8}]] \
        SU [list 2.6 [expr {$top_bottom - 1.2}]] \
        SUB [list [expr {$low_bottom - 2.3}] [expr {$top_bottom - 0.32}]] \
        GP [list [expr {$low_bottom - 1.5}] $gp_y] \
        GN [list [expr {$s7_top + 1.5}] [expr {$s3_top + 1.5}]]]
    dict for {net ends} $lane_ends {
        set x [dict get $lane_x $net]
        wire metal2 $x [lindex $ends 0] $x [lindex $ends 1] 0.4
    }
    via [dict get $lane_x GP] $gp_y 1 2
    via [dict get $lane_x GN] $gn_y 1 2

    # ports
    set index 0
    pin IN [incr index] metal3 [expr {$stack_x - 0.41}] [expr {$height - 0.8}] [expr {$stack_x + 0.41}] $height
    pin OUT [incr index] metal2 [expr {$width - 0.8}] [expr {$middle - 1.0}] $width [expr {$middle + 1.0}]
    foreach net {VBN VBP SU} {
        set x [dict get $lane_x $net]
        via $x 2.6 2 3
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 2.8
        pin $net [incr index] metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
    }
    pin VDD [incr index] metal2 [expr {$width - 0.8}] [expr {$height - 2.0}] $width $height
    pin VSS [incr index] metal2 [expr {$width - 0.8}] 0 $width 2.0

    finish $width $height
}

# slice helpers

# Return the x at distance d from the slice's axis, on the caller's side
# (1 for the + half on the left, -1 for the - half on the right).
proc at {d} {
    upvar 1 axis axis side side
    return [expr {$axis - $side * $d}]
}

# Return a child's port centre as a distance from the axis and a y, for a
# child whose inner edge is at distance inner and whose lower edge is at y.
proc reach {cell name inner y} {
    lassign $::pins($cell,$name) x1 y1 x2 y2
    set width [lindex $::outline($cell) 0]
    return [list [expr {$inner + $width - ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
}

proc slice_pin {name layer x1 y1 x2 y2} {
    set order {BBP BBN OUTP OUTN MAINP MAINN AUXP AUXN D0 D1 D2 D3 VBN VBP SU VDD VSS}
    pin $name [expr {[lsearch $order $name] + 1}] $layer $x1 $y1 $x2 $y2
}

proc slice {} {
    set margin 6.0
    set strap 2.0
    set centre_gap 8.0
    set comb_gap 4.0
    set tia_gap 5.0
    set floor 3.0
    set roof 3.0
    set pitch 1.2
    set route 0.6

    lassign [need lnta] lnta_w lnta_h
    lassign [need tia_main] main_w main_h
    lassign [need tia_aux] aux_w aux_h
    lassign [need combiner] comb_w comb_h
    start slice

    # inner cell edges as distances from the axis
    set lnta_d [expr {$centre_gap / 2.0}]
    set aux_d [expr {$comb_w / 2.0 + $comb_gap}]
    set main_d [expr {$aux_d + $aux_w + $tia_gap}]
    set axis [expr {$lnta_d + $lnta_w + $margin}]
    set width [expr {2 * $axis}]

    # channel tracks between the rows, from the bottom up
    set row_top [expr {$floor + max($main_h, $aux_h)}]
    set y [expr {$row_top + 1.5}]
    foreach net {BB LNTA D0 D1 D2 D3 SU VBP VBN} {
        dict set track $net $y
        set y [expr {$y + $pitch}]
    }
    set lnta_y [expr {$y - $pitch + 1.5}]
    set lnta_top [expr {$lnta_y + $lnta_h}]
    set height [expr {$lnta_top + $roof}]

    # cells, the - half flipped so that the MIMs are at the outer edges
    foreach side {1 -1} half {p n} orientation {{} h} {
        foreach cell {lnta tia_aux tia_main} name {xlnta xaux xmain} \
            inner [list $lnta_d $aux_d $main_d] y [list $lnta_y $floor $floor] {
            set cell_w [lindex $::outline($cell) 0]
            set x [expr {$side > 0 ? $axis - $inner - $cell_w : $axis + $inner}]
            place $cell ${name}_$half $x $y $orientation
        }
    }
    place combiner xcomb [expr {$axis - $comb_w / 2.0}] $floor

    # supply rails along the rows
    rect metal2 0 [expr {$lnta_top - 2.0}] $width $lnta_top
    rect metal2 [expr {$strap + 0.6}] $lnta_y [expr {$width - $strap - 0.6}] [expr {$lnta_y + 2.0}]
    rect metal2 [expr {$strap + 0.6}] $floor [expr {$width - $strap - 0.6}] [expr {$floor + 0.55}]
    set aux_vdd [expr {$floor + $aux_h}]
    set main_vdd [expr {$floor + $main_h}]
    foreach side {1 -1} {
        # aux TIA rails joined over the combiner, main TIA rail out to the edge and up
        set aux_out [at [expr {$aux_d + $aux_w}]]
        rect metal2 [at 0] [expr {$aux_vdd - 0.55}] $aux_out $aux_vdd
        rect metal2 [at $axis] [expr {$main_vdd - 0.55}] [at [expr {$main_d + $main_w}]] $main_vdd
        rect metal2 [at [expr {$main_d + 0.3}]] [expr {$main_vdd - 0.55}] [at [expr {$main_d - 1.0}]] $aux_vdd
        rect metal2 [at [expr {$main_d + 0.3}]] [expr {$aux_vdd - 0.55}] $aux_out $aux_vdd

        # straps at the edge, tied to the rails
        set vdd_x [at [expr {$axis - $strap / 2.0}]]
        set vss_x [at [expr {$axis - 1.5 * $strap - 0.6}]]
        foreach x [list $vdd_x $vss_x] {
            rect metal3 [expr {$x - $strap / 2.0}] 0 [expr {$x + $strap / 2.0}] $height
        }
        foreach y [list [expr {$lnta_top - 1.0}] [expr {$main_vdd - 0.275}]] {
            via $vdd_x $y 2 3 1.8
        }
        foreach y [list [expr {$lnta_y + 1.0}] [expr {$floor + 0.275}]] {
            via $vss_x $y 2 3 1.8
        }
    }
    slice_pin VDD metal3 0 0 $strap $height
    slice_pin VSS metal3 [expr {$strap + 0.6}] 0 [expr {2 * $strap + 0.6}] $height

    # bias and trim buses across the whole width, ports at the left edge
    foreach net {D0 D1 D2 D3 SU VBP VBN} {
        set y [dict get $track $net]
        rect metal4 0 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
        slice_pin $net metal4 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }

    # Land every combiner input at the same height, so that the two halves
    # differ only in the via rows on the combiner's tracks.
    set land 0
    foreach net {MAINP MAINN AUXP AUXN} {
        set land [expr {max($land, [lindex [reach combiner $net 0 $floor] 1] + $route / 2.0)}]
    }

    foreach side {1 -1} sign {P N} {
        set bb_line [at 1.2]
        set lnta_line [at 2.8]
        set comb_line [at [expr {$aux_d - 2.6}]]
        set aux_line [at [expr {$aux_d - 1.0}]]
        set in_line [at [expr {$main_d - 3.5}]]
        set main_line [at [expr {$main_d - 1.5}]]
        set comb_edge [at [expr {$comb_w / 2.0 - 0.3}]]

        # bias and trim drops onto the buses
        foreach net {VBN VBP SU} {
            lassign [reach lnta $net $lnta_d $lnta_y] d y
            wire metal3 [at $d] $y [at $d] [dict get $track $net] 0.6
            via [at $d] [dict get $track $net] 3 4 0.6
        }
        foreach bit {0 1 2 3} {
            lassign [reach tia_aux D$bit $aux_d $floor] d y
            wire metal3 [at $d] $y [at $d] [dict get $track D$bit] 0.4
            via [at $d] [dict get $track D$bit] 3 4 0.4
        }

        # BB from the top edge to the LNTA input, then down the centre gap to the main TIA
        lassign [reach lnta IN $lnta_d $lnta_y] d y
        set x [at $d]
        set y [expr {$lnta_top + $roof / 2.0}]
        rect metal3 [expr {$x - 0.4}] [expr {$lnta_top - 0.8}] [expr {$x + 0.4}] $height
        slice_pin BB$sign metal3 [expr {$x - 0.4}] [expr {$height - 0.6}] [expr {$x + 0.4}] $height
        via $x $y 3 4 $route
        wire metal4 $x $y $bb_line $y $route
        via $bb_line $y 3 4 $route
        set track_y [dict get $track BB]
        wire metal3 $bb_line $y $bb_line $track_y $route
        via $bb_line $track_y 3 4 $route
        wire metal4 $bb_line $track_y $main_line $track_y $route
        via $main_line $track_y 3 4 $route
        lassign [reach tia_main BB $main_d $floor] d y
        wire metal3 $main_line $track_y $main_line $y $route
        rect metal3 $main_line [expr {$y - 0.3}] [at $d] [expr {$y + 0.3}]

        # LNTA output to the aux TIA input
        lassign [reach lnta OUT $lnta_d $lnta_y] d y
        rect metal2 [at $d] [expr {$y - 0.5}] $lnta_line [expr {$y + 0.5}]
        via $lnta_line $y 2 3 $route
        set track_y [dict get $track LNTA]
        wire metal3 $lnta_line $y $lnta_line $track_y $route
        via $lnta_line $track_y 3 4 $route
        wire metal4 $lnta_line $track_y $in_line $track_y $route
        via $in_line $track_y 3 4 $route
        lassign [reach tia_aux IN $aux_d $floor] d y
        wire metal3 $in_line $track_y $in_line $y $route
        via $in_line $y 2 3 $route
        rect metal2 $in_line [expr {$y - 0.3}] [at $d] [expr {$y + 0.3}]

        # main TIA output to the bottom edge, and under the aux TIA to the combiner
        lassign [reach tia_main OUT $main_d $floor] d y
        rect metal2 [at $d] [expr {$y - 0.3}] $main_line [expr {$y + 0.3}]
        via $main_line $y 2 3 $route
        rect metal3 [expr {$main_line - 0.3}] 0 [expr {$main_line + 0.3}] $y
        slice_pin MAIN$sign metal3 [expr {$main_line - 0.3}] 0 [expr {$main_line + 0.3}] 0.6
        set y [expr {$floor / 2.0}]
        via $main_line $y 3 4 $route
        wire metal4 $main_line $y $comb_line $y $route
        via $comb_line $y 3 4 $route
        rect metal3 [expr {$comb_line - 0.3}] [expr {$y - 0.3}] [expr {$comb_line + 0.3}] $land
        set y [lindex [reach combiner MAIN$sign 0 $floor] 1]
        via $comb_line $y 2 3 $route
        rect metal2 $comb_line [expr {$y - 0.25}] $comb_edge [expr {$y + 0.25}]

        # aux TIA output to the bottom edge and the combiner
        lassign [reach tia_aux OUT $aux_d $floor] d y
        rect metal2 [at $d] [expr {$y - 0.3}] $aux_line [expr {$y + 0.3}]
        via $aux_line $y 2 3 $route
        rect metal3 [expr {$aux_line - 0.3}] 0 [expr {$aux_line + 0.3}] $land
        slice_pin AUX$sign metal3 [expr {$aux_line - 0.3}] 0 [expr {$aux_line + 0.3}] 0.6
        set y [lindex [reach combiner AUX$sign 0 $floor] 1]
        via $aux_line $y 2 3 $route
        rect metal2 $aux_line [expr {$y - 0.25}] $comb_edge [expr {$y + 0.25}]

        # combiner output to the bottom edge
        set x [at 7.0]
        set y [lindex [reach combiner OUT$sign 0 $floor] 1]
        via $x $y 2 3 $route
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $y
        slice_pin OUT$sign metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
    }

    finish $width $height
}

# draw and write the slice

# Remove .mag views left in this folder, since gencell and load would read them back.
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

# Stop with a non-zero status on an error, since Magic would otherwise exit 0.
set drawing {}
if {[catch {need slice} size]} {
    puts stderr $errorInfo
    exit 1
}
lassign $size width height
puts [format "slice outline %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

# list the ports
foreach key [lsort [array names pins slice,*]] {
    lassign $pins($key) x1 y1 x2 y2 layer
    puts [format "port %-5s %-6s x %8.2f .. %8.2f  y %8.2f .. %8.2f" [lindex [split $key ,] 1] $layer $x1 $x2 $y1 $y2]
}

# Write the GDS once, because a second gds write in one session loses pSD in the rppd cells.
load slice
gds write slice.gds
puts "wrote [file normalize slice.gds]"
quit -noprompt
