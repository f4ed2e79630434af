# Loop bench: phase margin of every TIA of the I slice and of the bias loop

source [file join [file dirname [file normalize [info script]]] held.tcl]

bench::setup
bench::progress "loop bench at $bench::corner"
set netlist [bench::read_file [bench::env SIGNOFF_NETLIST]]
set sweep "ac dec 20 1e4 1e11"

# Return the probe lines and the instance edit that break a node at one instance
proc probe {instance index node} {
    set lines [list \
        "vtian tian_amp $node dc 0 ac 0" \
        "itian 0 $node dc 0 ac 0"]
    return [list [list $instance "" $index tian_amp] $lines]
}

# Return the control lines that inject at a probe, for one code, writing files named after the loop
proc inject {loop path code input} {
    set lines [list [bench::code_alters $code]]
    foreach {kind voltage current} {tv 1 0 ti 0 1} {
        lappend lines \
            "alter @v.$path.vtian\[acmag\]=$voltage" \
            "alter @i.$path.itian\[acmag\]=$current" \
            $::sweep \
            "wrdata ${kind}_${loop}_$code.txt v($path.tian_amp) i(v.$path.vtian) v($input)"
    }
    return [join $lines \n]
}

# Return the path of a node of a TIA inside the I slice, through the slice when it is a port
#   The schematic's hierarchy names it, so the same path serves the extracted slice (x1/n is x1_n there).
proc node_of {schematic model tia node} {
    set ports [bench::ports_of $schematic $model]
    set index [lsearch -exact -nocase $ports $node]
    if {$index < 0} {
        return [list $tia $node]
    }
    set instance [lindex [lsearch -inline -index 0 -nocase [bench::instances_of $schematic slice $model] $tia] 1]
    return [list [lindex $instance $index]]
}

# Return {extra probe_path input_path} that break one TIA of the I slice at its op-amp output
proc break_tia {netlist schematic tia model} {
    lassign [bench::instance_of $schematic $model opamp3] amplifier nodes
    lassign $nodes input out
    set input_node [node_of $schematic $model $tia $input]
    set output_node [node_of $schematic $model $tia $out]
    if {[lsearch -exact -nocase [bench::ports_of $schematic slice] [lindex $input_node end]] >= 0} {
        error "loop: the op-amp input of $tia is the slice's port [lindex $input_node end]"
    }
    set rx [bench::derive [bench::read_file [file join $bench::root spice rx.spice]] rx_core rx_core_tian [list {xslice_i slice_tian "" ""}]]
    if {[bench::defines $netlist $model]} {
        lassign [probe $amplifier 1 $out] edit lines
        set extra [list \
            [bench::derive $netlist $model ${model}_tian [list $edit] $lines] \
            [bench::derive $netlist slice slice_tian [list [list $tia ${model}_tian "" ""]]] \
            $rx]
        return [list $extra "xrx.xslice_i.$tia" "xrx.xslice_i.[join $input_node .]"]
    }

    # extracted slice: move the op-amp's output devices onto the probe
    set net [join $output_node _]
    lassign [probe "" "" $net] edit lines
    set extra [list [bench::move_mos_terminals $netlist slice slice_tian $net tian_amp $lines] $rx]
    return [list $extra "xrx.xslice_i" "xrx.xslice_i.[join $input_node _]"]
}

# Return {pm_deg f_unity gain_30m inband_deg f_inband} from the two injection runs of one code
proc margin {loop code} {
    set tv [meas::read_columns [file join $bench::dir tv_${loop}_$code.txt] 9]
    set ti [meas::read_columns [file join $bench::dir ti_${loop}_$code.txt] 9]
    set freqs [lindex $tv 0]
    set gains {}
    set amplifier {}
    foreach f $freqs \
        ar [lindex $tv 1] ai [lindex $tv 2] xr [lindex $tv 7] xi [lindex $tv 8] \
        ir [lindex $ti 4] ii [lindex $ti 5] {
        # voltage ratio -v(amp)/v(load) with v(amp) - v(load) = 1 V injected
        set voltage_ratio [meas::cmul {-1.0 0.0} [meas::cdiv [list $ar $ai] [list [expr {$ar - 1.0}] $ai]]]
        # current ratio -i(amp)/i(load) with 1 A injected into the load side
        set current_ratio [meas::cmul {-1.0 0.0} [meas::cdiv [list $ir $ii] [list [expr {$ir + 1.0}] $ii]]]
        lappend gains [meas::loop_gain $voltage_ratio $current_ratio]
        lappend amplifier [meas::cdiv [list $ar $ai] [list $xr $xi]]
    }
    lassign [meas::phase_margin $freqs $gains] pm f_unity
    lassign [meas::inband_margin $freqs $gains] inband f_inband
    return [list $pm $f_unity [meas::db20 [meas::gain_at $freqs $amplifier 30e6]] $inband $f_inband]
}

# Find the held switch resistance and the code, as the other benches do
lassign [held::reference] rsw rsw_held rsw_switching vg vcm
lassign [held::search $rsw] trimmed

# Break each TIA of the I slice at its op-amp output, and the common-mode loop at the VBP output of
# bias; the five decks run at once
set schematic [bench::read_file [file join $bench::root build netlist slice.spice]]
set loops [list \
    xmain_p tia_main [list $trimmed] \
    xmain_n tia_main [list $trimmed] \
    xaux_p tia_aux {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} \
    xaux_n tia_aux {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
set decks {}
foreach {tia model codes} $loops {
    lassign [break_tia $netlist $schematic $tia $model] extra path input_path
    # silence the reference source, which the noise runs excite
    set body [join [concat [list "alter vin acmag=0"] [lmap code $codes {inject $tia $path $code $input_path}]] \n]
    bench::progress "breaking $tia at its op-amp output, [llength $codes] code(s)"
    dict set decks loop_$tia [held::deck "loop gain of $tia" $trimmed $rsw $body rx_core_tian [join $extra \n]]
}
set core [bench::read_file [file join $bench::root spice rx.spice]]
set bias_ports [bench::ports_of $netlist bias]
set vbp_index [lsearch -exact $bias_ports VBP]
lassign [probe xbias $vbp_index VBP] edit lines
set extra [bench::derive $core rx_core rx_core_tian [list $edit] $lines]
set body [join [list "alter vin acmag=0" [inject cm xrx $trimmed xrx.auxip]] \n]
bench::progress "breaking the common-mode loop at the VBP output of bias"
dict set decks loop_cm [held::deck "common-mode loop gain" $trimmed $rsw $body rx_core_tian $extra]
bench::run_together $decks

# Read the margins of every loop and code
set results {}
foreach {tia model codes} $loops {
    foreach code $codes {
        lassign [margin $tia $code] pm f_unity gain inband f_inband
        bench::progress "$tia code $code: margin [format %.1f $pm] deg at [format %.3g $f_unity] Hz, least in band [format %.1f $inband] deg at [format %.3g $f_inband] Hz, op-amp [format %.1f $gain] dB at 30 MHz"
        dict set results $tia/$code [list $pm $f_unity $gain $inband]
    }
}
lassign [margin cm $trimmed] pm_cm f_cm
bench::progress "common-mode loop: margin [format %.1f $pm_cm] deg at [format %.3g $f_cm] Hz"

# Pick the worst of each kind
set main {}
set aux {}
set gain {}
set band {}
dict for {key value} $results {
    lassign $value pm f_unity amplifier inband
    dict set band $key $inband
    if {[string match xmain* $key]} {
        dict set main $key $pm
    } else {
        dict set aux $key $pm
    }
    dict set gain $key $amplifier
}
lassign [meas::worst_min $main] pm_main where_main
lassign [meas::worst_min $aux] pm_aux where_aux
lassign [meas::worst_min $gain] gain_min where_gain
lassign [meas::worst_min $band] band_min where_band
bench::progress "worst main loop $where_main, worst aux loop $where_aux, least in-band margin $where_band, lowest op-amp gain $where_gain"

bench::figure pm_main_deg $pm_main
bench::figure pm_aux_deg $pm_aux
bench::figure pm_cm_deg $pm_cm
bench::figure inband_margin_deg $band_min
bench::figure opamp_gain_30m_db $gain_min
bench::figure code $trimmed %d
