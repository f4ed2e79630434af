# Baseband model tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas fit.tcl]
set model_build [file join $root build model]
set model_runs [file join $root build tests model]
set channel [file join $root model channel.spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc report {text} {
    puts "  $text"
    flush stdout
}

# Run a deck in its own folder with the model loaded, and return the folder
#   The OSDI files come from make model, so a missing one fails the case.
proc run_model {name deck} {
    global model_build model_runs
    set init [list "set num_threads=1"]
    foreach module {mixer_bb opamp_bb lnta_bb} {
        set osdi [file join $model_build $module.osdi]
        if {![file readable $osdi]} {
            error "model: $osdi is missing (run make model first)"
        }
        lappend init "osdi $osdi"
    }

    set folder [file join $model_runs $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $init \n]
    close $handle
    set handle [open [file join $folder $name.spice] w]
    puts $handle $deck
    close $handle

    # run ngspice in the folder, so that it reads the init file there
    set log [file join $folder $name.log]
    set status [catch {exec sh -c {cd "$1" && ngspice -b "$2" < /dev/null > "$3" 2>&1} sh $folder $name.spice $log} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|no such vector|not available} $line]} {
            error "model: ngspice failed on $name: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "model: ngspice exited with an error on $name: $message (see $log)"
    }
    return $folder
}

# Return the values printed as 'name = value' in a case log, as a dict
proc printed {folder name} {
    set handle [open [file join $folder $name.log] r]
    set text [read $handle]
    close $handle
    set values {}
    foreach {line key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $text] {
        if {[meas::finite $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Return a complex {re im} from the printed real and imaginary parts of a vector
proc complex_of {values name} {
    list [dict get $values ${name}_re] [dict get $values ${name}_im]
}

# Return the control lines that print the real and imaginary parts of some vectors
proc print_complex {names} {
    set lines {}
    set printed {}
    foreach {name expression} $names {
        lappend lines "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)"
        lappend printed ${name}_re ${name}_im
    }
    lappend lines "print $printed"
    return [join $lines \n]
}

# Return the relative distance of two complex values
proc crelative {value expected} {
    expr {[meas::mag [meas::csub $value $expected]] / [meas::mag $expected]}
}

# Return the gain error in dB and the phase error in degrees of a complex value
proc gain_error {value expected} {
    set ratio [meas::cdiv $value $expected]
    list [expr {abs([meas::db20 [meas::mag $ratio]])}] [expr {abs([meas::phase_deg $ratio])}]
}

proc cscale {z factor} {
    list [expr {[lindex $z 0] * $factor}] [expr {[lindex $z 1] * $factor}]
}

# Return the impedance of a resistor in parallel with a capacitor
proc zparallel {r c freq} {
    set pi [expr {acos(-1.0)}]
    meas::cdiv [list $r 0.0] [list 1.0 [expr {2 * $pi * $freq * $r * $c}]]
}

# Return the open-loop gain of opamp_bb
proc opamp_gain {a0 f1 f2 freq} {
    meas::cdiv [list $a0 0.0] [meas::cmul [list 1.0 [expr {$freq / $f1}]] [list 1.0 [expr {$freq / $f2}]]]
}

# Return the differential gains of slice_bb from its baseband pair, as a dict of main, aux and out
#   The op-amp outputs are ideal sources and both combiner branches are rcomb,
#   so each output is exactly the mean of its two branch voltages.
proc slice_gain {p freq} {
    set z1 [zparallel [dict get $p rf1] [dict get $p cf1] $freq]
    set z2 [zparallel [dict get $p rf2] [dict get $p cf2] $freq]
    set main_amp [opamp_gain [dict get $p a0m] [dict get $p f1m] [dict get $p f2m] $freq]
    set aux_amp [opamp_gain [dict get $p a0a] [dict get $p f1a] [dict get $p f2a] $freq]

    # find the main gain, -(Z1/RB) / (1 + (1 + Z1/RB) / A)
    set ideal [cscale $z1 [expr {1.0 / [dict get $p rb]}]]
    set loss [meas::cadd {1.0 0.0} [meas::cdiv [meas::cadd {1.0 0.0} $ideal] $main_amp]]
    set main [cscale [meas::cdiv $ideal $loss] -1.0]

    # The LNTA pulls gm V out of the TIA input, so the aux path does not invert (gm Z2 / (1 + 1/A)).
    set loss [meas::cadd {1.0 0.0} [meas::cdiv {1.0 0.0} $aux_amp]]
    set aux [meas::cdiv [cscale $z2 [dict get $p gm]] $loss]

    set out [cscale [meas::csub $aux $main] 0.5]
    dict create main $main aux $aux out $out
}

# Return the differential input impedance of slice_bb with the node capacitance cn on each side
proc slice_input {p cn freq} {
    set pi [expr {acos(-1.0)}]
    set z1 [zparallel [dict get $p rf1] [dict get $p cf1] $freq]
    set main_amp [opamp_gain [dict get $p a0m] [dict get $p f1m] [dict get $p f2m] $freq]
    set side [meas::cadd [list [dict get $p rb] 0.0] [meas::cdiv $z1 [meas::cadd {1.0 0.0} $main_amp]]]
    set shunt [list 0.0 [expr {2 * $pi * $freq * ($cn + [dict get $p cinl])}]]
    set side [meas::cdiv $side [meas::cadd {1.0 0.0} [meas::cmul $side $shunt]]]
    cscale $side 2.0
}

# Write parameters as name=value words
proc parameter_words {p} {
    join [lmap {key value} $p {string cat $key = $value}]
}

# Return the tone amplitudes, the IM3 amplitude and its phase against 2 ph(f1) - ph(f2)
#   The tones are at 20 and 30 MHz, so IM3 falls at 10 MHz.
proc two_tone {times values t0 t1} {
    set first [meas::dft_bin $times $values 20e6 $t0 $t1]
    set second [meas::dft_bin $times $values 30e6 $t0 $t1]
    set im3 [meas::dft_bin $times $values 10e6 $t0 $t1]
    set reference [expr {2 * [meas::phase_deg $first] - [meas::phase_deg $second]}]
    list [meas::mag $first] [meas::mag $second] [meas::mag $im3] [meas::wrap_deg [expr {[meas::phase_deg $im3] - $reference}]]
}

# Mixer
test model-1 {mixer_bb gives the Thevenin source conj(kc) E behind 2 (rs + rsw)} -body {
    puts "model-1: mixer_bb gives the Thevenin source conj(kc) E behind 2 (rs + rsw)"
    set k 0.85
    set phi 0.3
    set rsw 15.0
    set rs 100.0
    set load 300.0
    set emf {0.6 0.8}
    report "mixer_bb k=$k phi=$phi rsw=$rsw rs=$rs, E = [lindex $emf 0] + j [lindex $emf 1], open and $load ohm"
    set deck [join [list \
        "* mixer_bb Thevenin source" \
        ".model mixer mixer_bb k=$k phi=$phi rsw=$rsw rs=$rs crf=0" \
        "vi ei 0 dc 0 ac [lindex $emf 0]" \
        "vq eq 0 dc 0 ac [lindex $emf 1]" \
        "" \
        "* open" \
        "rsio ei xio $rs" \
        "rsqo eq xqo $rs" \
        "nopen xio xqo oip oin oqp oqn mixer" \
        "roip oip 0 1e12" "roin oin 0 1e12" "roqp oqp 0 1e12" "roqn oqn 0 1e12" \
        "" \
        "* loaded" \
        "rsil ei xil $rs" \
        "rsql eq xql $rs" \
        "nload xil xql lip lin lqp lqn mixer" \
        "rli lip lin $load" "rlq lqp lqn $load" \
        "rlip lip 0 1e12" "rlin lin 0 1e12" "rlqp lqp 0 1e12" "rlqn lqn 0 1e12" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 20meg 20meg" \
        [print_complex {oi v(oip,oin) oq v(oqp,oqn) li v(lip,lin) lq v(lqp,lqn)}] \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model mixer_thevenin $deck] mixer_thevenin]

    # take the real phasor of each pair as one part of the complex envelope
    set open [list [lindex [complex_of $values oi] 0] [lindex [complex_of $values oq] 0]]
    set loaded [list [lindex [complex_of $values li] 0] [lindex [complex_of $values lq] 0]]
    set expected [meas::cmul [list [expr {$k * cos($phi)}] [expr {-$k * sin($phi)}]] $emf]
    set zth_i [expr {$load * ([lindex $open 0] / [lindex $loaded 0] - 1.0)}]
    set zth_q [expr {$load * ([lindex $open 1] / [lindex $loaded 1] - 1.0)}]
    set zth [expr {2.0 * ($rs + $rsw)}]
    report [format "open voltage %.6f + j %.6f, expected %.6f + j %.6f" {*}$open {*}$expected]
    report [format "resistance I %.4f, Q %.4f ohm, expected %.4f ohm" $zth_i $zth_q $zth]
    list [expr {[crelative $open $expected] <= 1e-3}] \
        [near $zth_i $zth [expr {1e-3 * $zth}]] [near $zth_q $zth [expr {1e-3 * $zth}]]
} -result {1 1 1}

test model-2 {mixer_bb switch noise is 4kT/rsw on each part of the envelope current} -body {
    puts "model-2: mixer_bb switch noise is 4kT/rsw on each part of the envelope current"
    set k 0.8
    set phi 0.4
    set rsw 20.0
    set celsius 85.0
    report "mixer_bb k=$k phi=$phi rsw=$rsw at $celsius C, noiseless source, open baseband"
    set deck [join [list \
        "* mixer_bb switch noise" \
        ".temp $celsius" \
        ".model mixer mixer_bb k=$k phi=$phi rsw=$rsw rs=100" \
        "vi ei 0 dc 0 ac 1" \
        "vq eq 0 dc 0" \
        "rsi ei xi 100 noisy=0" \
        "rsq eq xq 100 noisy=0" \
        "nmix xi xq bip bin bqp bqn mixer" \
        "rip bip 0 1e12 noisy=0" "rin bin 0 1e12 noisy=0" \
        "rqp bqp 0 1e12 noisy=0" "rqn bqn 0 1e12 noisy=0" \
        ".control" \
        "set num_threads=1" \
        "noise v(bip,bin) vi lin 1 20meg 20meg" \
        "let density_i = onoise_spectrum" \
        "print density_i" \
        "noise v(bqp,bqn) vi lin 1 20meg 20meg" \
        "let density_q = onoise_spectrum" \
        "print density_q" \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model mixer_noise $deck] mixer_noise]

    # the switch noise adds rsw in series with the source, seen through conj(kc)
    set expected [expr {$k * sqrt(4 * 1.380649e-23 * ($celsius + 273.15) * $rsw)}]
    set density_i [dict get $values density_i]
    set density_q [dict get $values density_q]
    report [format "density I %.5g, Q %.5g V/sqrt(Hz), expected %.5g" $density_i $density_q $expected]
    list [near $density_i $expected [expr {1e-3 * $expected}]] [near $density_q $expected [expr {1e-3 * $expected}]]
} -result {1 1}

test model-3 {mixer_bb RF capacitance is crf at flo + f for an envelope above the LO} -body {
    puts "model-3: mixer_bb RF capacitance is crf at flo + f for an envelope above the LO"
    set crf 2e-12
    set flo 1.5e9
    set offset 20e6
    report "mixer_bb crf=$crf flo=$flo, switches open (rsw=1e12), envelope exp(j 2 pi $offset t)"
    set deck [join [list \
        "* mixer_bb RF capacitance" \
        ".model mixer mixer_bb k=0.9 rsw=1e12 crf=$crf flo=$flo" \
        "vi xi 0 dc 0 ac 1" \
        "vq xq 0 dc 0 ac 1 -90" \
        "nmix xi xq bip bin bqp bqn mixer" \
        "rip bip 0 1e12" "rin bin 0 1e12" "rqp bqp 0 1e12" "rqn bqn 0 1e12" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $offset $offset" \
        [print_complex {ii -i(vi) iq -i(vq)}] \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model mixer_capacitance $deck] mixer_capacitance]

    # expect I(xi) = j B and I(xq) = B with B = 2 pi (flo + f) crf
    set pi [expr {acos(-1.0)}]
    set susceptance [expr {2 * $pi * ($flo + $offset) * $crf}]
    set current_i [complex_of $values ii]
    set current_q [complex_of $values iq]
    report [format "I(xi) %.6g + j %.6g, I(xq) %.6g + j %.6g A, expected j %.6g and %.6g A" \
        {*}$current_i {*}$current_q $susceptance $susceptance]
    list [expr {[crelative $current_i [list 0.0 $susceptance]] <= 1e-6}] \
        [expr {[crelative $current_q [list $susceptance 0.0]] <= 1e-6}]
} -result {1 1}

# Channel
set near_ideal {a0m 1e6 f1m 1e9 f2m 1e12 a0a 1e6 f1a 1e9 f2a 1e12}
set slice_values {rb 100 rf1 1330 cf1 1.2e-12 rf2 850 cf2 0.18e-12 gm 0.013 cinl 0 rcomb 400}

test model-4 {slice_bb gains at 20 MHz match the closed form, two instances with their own parameters} -body {
    puts "model-4: slice_bb gains at 20 MHz match the closed form, two instances with their own parameters"
    set first [dict merge $slice_values $near_ideal]
    set second [dict merge $first {rb 130 rf1 1500 cf1 0.8e-12 rf2 700 cf2 0.3e-12 gm 0.02 rcomb 1000}]
    set deck [join [list \
        "* slice_bb gain" \
        ".include $::channel" \
        "vp bbp 0 dc 0 ac 0.5" \
        "vn bbn 0 dc 0 ac 0.5 180" \
        "x1 bbp bbn out1p out1n main1p main1n aux1p aux1n slice_bb [parameter_words $first]" \
        "x2 bbp bbn out2p out2n main2p main2n aux2p aux2n slice_bb [parameter_words $second]" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 20meg 20meg" \
        [print_complex {main1 v(main1p,main1n) aux1 v(aux1p,aux1n) out1 v(out1p,out1n)
            main2 v(main2p,main2n) aux2 v(aux2p,aux2n) out2 v(out2p,out2n) lnta1 v(x1.lntap)}] \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model slice_gain $deck] slice_gain]

    set result {}
    foreach instance {1 2} p [list $first $second] {
        set expected [slice_gain $p 20e6]
        foreach path {main aux out} {
            set value [complex_of $values $path$instance]
            lassign [gain_error $value [dict get $expected $path]] db degrees
            report [format "x%d %-4s %7.3f dB %8.3f deg, closed form %7.3f dB %8.3f deg" $instance $path \
                [meas::db20 [meas::mag $value]] [meas::phase_deg $value] \
                [meas::db20 [meas::mag [dict get $expected $path]]] [meas::phase_deg [dict get $expected $path]]]
            lappend result [expr {$db <= 0.01 && $degrees <= 0.1}]
        }
    }

    # read the LNTA node by name, as a bench will, and check it against -auxp / A
    set aux_amp [opamp_gain [dict get $first a0a] [dict get $first f1a] [dict get $first f2a] 20e6]
    set expected [cscale [meas::cdiv [dict get [slice_gain $first 20e6] aux] $aux_amp] -0.5]
    set value [complex_of $values lnta1]
    report [format "v(x1.lntap) %.5g /_ %.3f deg, closed form %.5g /_ %.3f deg" \
        [meas::mag $value] [meas::phase_deg $value] [meas::mag $expected] [meas::phase_deg $expected]]
    lappend result [expr {[crelative $value $expected] <= 1e-3}]
} -result {1 1 1 1 1 1 1}

test model-5 {rx_bb gains from the RF envelope match the closed form, two instances with their own parameters} -body {
    puts "model-5: rx_bb gains from the RF envelope match the closed form, two instances with their own parameters"
    set emf {0.6 0.8}
    set first [dict merge $slice_values $near_ideal {k 0.9 phi 0 rsw 20 rs 100 cn 10e-12}]
    set second [dict merge $first {k 0.85 phi 0.3 rsw 12 cn 20e-12 rb 130 gm 0.02 cinl 2e-12 rf2 700}]
    set deck [join [list \
        "* rx_bb gain" \
        ".include $::channel" \
        "vi ei 0 dc 0 ac [lindex $emf 0]" \
        "vq eq 0 dc 0 ac [lindex $emf 1]" \
        "rsi1 ei xi1 100" "rsq1 eq xq1 100" \
        "x1 xi1 xq1 o1ip o1in o1qp o1qn rx_bb [parameter_words $first]" \
        "rsi2 ei xi2 100" "rsq2 eq xq2 100" \
        "x2 xi2 xq2 o2ip o2in o2qp o2qn rx_bb [parameter_words $second]" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 20meg 20meg" \
        [print_complex {i1 v(o1ip,o1in) q1 v(o1qp,o1qn) i2 v(o2ip,o2in) q2 v(o2qp,o2qn) lnta1 v(x1.xi.lntap)}] \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model rx_gain $deck] rx_gain]

    set result {}
    foreach instance {1 2} p [list $first $second] {
        # each part of conj(kc) E sees the same divider into the slice input
        set k [dict get $p k]
        set phi [dict get $p phi]
        set source [meas::cmul [list [expr {$k * cos($phi)}] [expr {-$k * sin($phi)}]] $emf]
        set load [slice_input $p [dict get $p cn] 20e6]
        set divider [meas::cdiv $load [meas::cadd $load [list [expr {2.0 * ([dict get $p rs] + [dict get $p rsw])}] 0.0]]]
        set gain [meas::cmul $divider [dict get [slice_gain $p 20e6] out]]
        foreach part {i q} envelope [list [lindex $source 0] [lindex $source 1]] {
            set expected [cscale $gain $envelope]
            set value [complex_of $values $part$instance]
            lassign [gain_error $value $expected] db degrees
            report [format "x%d %s output %.5f /_ %.3f deg, closed form %.5f /_ %.3f deg" $instance $part \
                [meas::mag $value] [meas::phase_deg $value] [meas::mag $expected] [meas::phase_deg $expected]]
            lappend result [expr {$db <= 0.01 && $degrees <= 0.1}]
        }
    }

    # read the I slice's LNTA node by its path, as a bench will
    set value [complex_of $values lnta1]
    report [format "v(x1.xi.lntap) %.5g /_ %.3f deg" [meas::mag $value] [meas::phase_deg $value]]
    lappend result [expr {[meas::mag $value] > 0}]
} -result {1 1 1 1 1}

# Cubic terms
test model-6 {opamp_bb two-tone IM3 is (3/4) k3 (a0 A)^3 and its phase follows the sign of k3} -body {
    puts "model-6: opamp_bb two-tone IM3 is (3/4) k3 (a0 A)^3 and its phase follows the sign of k3"
    set a0 1000.0
    set amplitude 1e-4
    set k3 0.1

    # place both poles far above the tones, so that the output fundamental is a0 A
    set deck [join [list \
        "* opamp_bb two-tone" \
        ".model compressive opamp_bb a0=$a0 f1=1e10 f2=1e12 k3=$k3" \
        ".model expansive opamp_bb a0=$a0 f1=1e10 f2=1e12 k3=[expr {-$k3}]" \
        "vfirst mid 0 dc 0 sin(0 $amplitude 20meg)" \
        "vsecond in mid dc 0 sin(0 $amplitude 30meg)" \
        "ncompressive in outc compressive" \
        "nexpansive in oute expansive" \
        ".control" \
        "set num_threads=1" \
        "tran 10p 120n 0 10p" \
        "linearize v(outc) v(oute)" \
        "wrdata opamp_tones.txt v(outc) v(oute)" \
        ".endc" \
        ".end"] \n]
    set folder [run_model opamp_tones $deck]
    lassign [meas::read_columns [file join $folder opamp_tones.txt] 4] times compressive - expansive

    set expected [expr {0.75 * $k3 * pow($a0 * $amplitude, 3)}]
    set result {}
    foreach name {compressive expansive} phase {180.0 0.0} {
        lassign [two_tone $times [set $name] 20e-9 120e-9] first second im3 relative
        report [format "%s: tones %.5f and %.5f V (a0 A = %.5f), IM3 %.5g V (expected %.5g), IM3 phase %.2f deg" \
            $name $first $second [expr {$a0 * $amplitude}] $im3 $expected $relative]
        lappend result [near $im3 $expected [expr {0.02 * $expected}]] \
            [expr {abs([meas::wrap_deg [expr {$relative - $phase}]]) <= 5.0}]
    }
    set result
} -result {1 1 1 1}

test model-7 {lnta_bb two-tone IM3 current is (3/4) g3 A^3 and its phase follows the sign of g3} -body {
    puts "model-7: lnta_bb two-tone IM3 current is (3/4) g3 A^3 and its phase follows the sign of g3"
    set gm 0.01
    set g3 0.02
    set amplitude 0.05
    set deck [join [list \
        "* lnta_bb two-tone" \
        ".model expansive lnta_bb gm=$gm g3=$g3" \
        ".model compressive lnta_bb gm=$gm g3=[expr {-$g3}]" \
        "vfirst mid 0 dc 0 sin(0 $amplitude 20meg)" \
        "vsecond in mid dc 0 sin(0 $amplitude 30meg)" \
        "nexpansive in oute expansive" \
        "vloade oute 0 dc 0" \
        "ncompressive in outc compressive" \
        "vloadc outc 0 dc 0" \
        ".control" \
        "set num_threads=1" \
        "tran 10p 120n 0 10p" \
        "linearize i(vloade) i(vloadc)" \
        "wrdata lnta_tones.txt i(vloade) i(vloadc)" \
        ".endc" \
        ".end"] \n]
    set folder [run_model lnta_tones $deck]
    lassign [meas::read_columns [file join $folder lnta_tones.txt] 4] times expansive - compressive

    # the phase is taken against the fundamentals of the same current, so the sign of the probe cancels
    set expected [expr {0.75 * $g3 * pow($amplitude, 3)}]
    set result {}
    foreach name {expansive compressive} phase {0.0 180.0} {
        lassign [two_tone $times [set $name] 20e-9 120e-9] first second im3 relative
        report [format "%s: tones %.5g and %.5g A (gm A = %.5g), IM3 %.5g A (expected %.5g), IM3 phase %.2f deg" \
            $name $first $second [expr {$gm * $amplitude}] $im3 $expected $relative]
        lappend result [near $im3 $expected [expr {0.02 * $expected}]] \
            [expr {abs([meas::wrap_deg [expr {$relative - $phase}]]) <= 5.0}]
    }
    set result
} -result {1 1 1 1}

# Parameter fits on the model's own runs
test model-8 {the mixer fit gives mixer_bb's parameters back from its AC runs at two loads} -body {
    puts "model-8: the mixer fit gives mixer_bb's parameters back from its AC runs at two loads"
    set truth {k 0.85 phi 0.2 rsw 18.0 crf 0.6e-12 cn 12e-12}
    set lines [list "* mixer_bb fit" \
        ".model mixer mixer_bb k=[dict get $truth k] phi=[dict get $truth phi] rsw=[dict get $truth rsw] rs=100 crf=[dict get $truth crf] flo=1e9" \
        "vi ei 0 dc 0 ac 1" \
        "vq eq 0 dc 0 ac 1 -90"]
    foreach load {60 240} {
        lappend lines \
            "rsi$load ei si$load 100" "rsq$load eq sq$load 100" \
            "vxi$load si$load xi$load dc 0" "vxq$load sq$load xq$load dc 0" \
            "nmix$load xi$load xq$load bip$load bin$load bqp$load bqn$load mixer"
        foreach node {bip bin bqp bqn} {
            lappend lines "rl$node$load $node$load 0 $load" "cn$node$load $node$load 0 [dict get $truth cn]"
        }
    }
    set names {}
    foreach load {60 240} {
        lappend names xi$load v(xi$load) xq$load v(xq$load) ii$load i(vxi$load) iq$load i(vxq$load) \
            vi$load v(bip$load,bin$load) vq$load v(bqp$load,bqn$load)
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=12" "ac lin 1 20meg 20meg" [print_complex $names] ".endc" ".end"
    set values [printed [run_model mixer_fit [join $lines \n]] mixer_fit]

    # the envelope above the LO is (I + j Q) / 2 of each pair of rails
    set runs {}
    foreach load {60 240} {
        set envelopes {}
        foreach {i q} {xi xq ii iq vi vq} {
            lappend envelopes [cscale [meas::cadd [complex_of $values $i$load] [meas::cmul {0.0 1.0} [complex_of $values $q$load]]] 0.5]
        }
        lappend runs [list $load {*}$envelopes]
    }
    lassign [meas::mixer_fit $runs 36.0 1e9 20e6] kc rsw crf cn residual
    set k [meas::mag $kc]
    set phi [expr {atan2([lindex $kc 1], [lindex $kc 0])}]
    report [format "fitted k %.6f phi %.6f rsw %.4f ohm crf %.5g F cn %.5g F, residual %.2g" $k $phi $rsw $crf $cn $residual]
    list [near $k 0.85 1e-5] [near $phi 0.2 1e-5] [near $rsw 18.0 1e-3] \
        [near [expr {$crf / 0.6e-12}] 1.0 1e-4] [near [expr {$cn / 12e-12}] 1.0 1e-4] [expr {$residual <= 1e-6}]
} -result {1 1 1 1 1 1}

test model-9 {lnta_cubic reads lnta_bb's g3 back from its two-tone current, either sign} -body {
    puts "model-9: lnta_cubic reads lnta_bb's g3 back from its two-tone current, either sign"
    set gm 0.01
    set g3 0.02
    set amplitude 0.05
    set deck [join [list \
        "* lnta_bb cubic fit" \
        ".model expansive lnta_bb gm=$gm g3=$g3" \
        ".model compressive lnta_bb gm=$gm g3=[expr {-$g3}]" \
        "vfirst mid 0 dc 0 sin(0 $amplitude 20meg 0 0 30)" \
        "vsecond in mid dc 0 sin(0 $amplitude 30meg 0 0 -50)" \
        "nexpansive in oute expansive" \
        "vloade oute 0 dc 0" \
        "ncompressive in outc compressive" \
        "vloadc outc 0 dc 0" \
        ".control" \
        "set num_threads=1" \
        "tran 10p 120n 0 10p" \
        "linearize v(in) i(vloade) i(vloadc)" \
        "wrdata lnta_fit.txt v(in) i(vloade) i(vloadc)" \
        ".endc" \
        ".end"] \n]
    set folder [run_model lnta_fit $deck]
    lassign [meas::read_columns [file join $folder lnta_fit.txt] 6] times input - expansive - compressive

    # the load sources carry the current that the LNTA delivers, as the slice's sense source does
    set bb [lmap freq {20e6 30e6 10e6} {meas::dft_bin $times $input $freq 20e-9 120e-9}]
    set result {}
    foreach name {expansive compressive} expected [list $g3 [expr {-$g3}]] {
        set ilnta [lmap freq {20e6 30e6 10e6} {meas::dft_bin $times [set $name] $freq 20e-9 120e-9}]
        lassign [meas::lnta_cubic [dict create bb $bb ilnta $ilnta]] real quadrature
        report [format "%s: g3 %.5g + j %.2g A/V^3, expected %.5g" $name $real $quadrature $expected]
        lappend result [near [expr {$real / $expected}] 1.0 0.01] [expr {abs($quadrature) <= 0.01 * $g3}]
    }
    set result
} -result {1 1 1 1}

test model-10 {opamp_pole reads opamp_bb's gain and first pole back} -body {
    puts "model-10: opamp_pole reads opamp_bb's gain and first pole back"
    set deck [join [list \
        "* opamp_bb pole" \
        ".model amplifier opamp_bb a0=1000 f1=1e6 f2=1e12" \
        "vin in 0 dc 0 ac 1" \
        "namp in out amplifier" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=12" \
        "ac lin 1 10k 10k" \
        [print_complex {low v(out)}] \
        "ac lin 1 20meg 20meg" \
        [print_complex {high v(out)}] \
        ".endc" \
        ".end"] \n]
    set values [printed [run_model opamp_pole $deck] opamp_pole]

    # the op-amp inverts, as the slice's -out/in takes it
    set low [cscale [complex_of $values low] -1.0]
    set high [cscale [complex_of $values high] -1.0]
    lassign [meas::opamp_pole $low $high 20e6] a0 f1
    report [format "a0 %.3f, f1 %.5g Hz, against 1000 and 1e6" $a0 $f1]
    list [near $a0 1000.0 0.1] [near [expr {$f1 / 1e6}] 1.0 1e-3]
} -result {1 1}

test model-11 {scaled_term sets opamp_bb's k3 from runs without and with a trial k3, either sign} -body {
    puts "model-11: scaled_term sets opamp_bb's k3 from runs without and with a trial k3, either sign"
    set a0 1000.0
    set amplitude 1e-4
    set lines [list "* opamp_bb cubic fit"]
    foreach name {compressive expansive without with} k3 {0.37 -0.37 0.0 1.0} {
        lappend lines ".model $name opamp_bb a0=$a0 f1=1e10 f2=1e12 k3=$k3" "n$name in out$name $name"
    }
    lappend lines \
        "vfirst mid 0 dc 0 sin(0 $amplitude 20meg)" \
        "vsecond in mid dc 0 sin(0 $amplitude 30meg)" \
        ".control" "set num_threads=1" "tran 10p 120n 0 10p" \
        "linearize v(outcompressive) v(outexpansive) v(outwithout) v(outwith)" \
        "wrdata opamp_fit.txt v(outcompressive) v(outexpansive) v(outwithout) v(outwith)" ".endc" ".end"
    set folder [run_model opamp_fit [join $lines \n]]
    lassign [meas::read_columns [file join $folder opamp_fit.txt] 8] times compressive - expansive - without - with
    set products {}
    foreach name {compressive expansive without with} {
        dict set products $name [meas::dft_bin $times [set $name] 10e6 20e-9 120e-9]
    }
    set result {}
    foreach name {compressive expansive} expected {0.37 -0.37} {
        lassign [meas::scaled_term 1.0 [dict get $products $name] [dict get $products without] [dict get $products with]] k3 phase
        report [format "%s: k3 %.5f, expected %.5f, %.2f deg off" $name $k3 $expected $phase]
        lappend result [near [expr {$k3 / $expected}] 1.0 0.01] [expr {abs($phase) <= 1.0}]
    }
    set result
} -result {1 1 1 1}

test model-12 {noise_term sets opamp_bb's density and flicker corner from runs without and with a trial density} -body {
    puts "model-12: noise_term sets opamp_bb's density and flicker corner from runs without and with a trial density"
    # each op-amp's input is held by a 1 kohm resistor, whose noise stands for the rest of the circuit
    set lines [list "* opamp_bb noise fit" "vdrive drive 0 dc 0 ac 1" "rdrive drive 0 1k"]
    foreach name {truth without with} parameters {{en=3e-9 fc=2e6} {en=0 fc=0} {en=1e-9 fc=0}} {
        lappend lines ".model $name opamp_bb a0=100 f1=1e10 f2=1e12 $parameters" \
            "r$name in$name 0 1k" "n$name in$name out$name $name"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=12"
    foreach name {truth without with} {
        foreach freq {1e6 10e6} {
            set key ${name}_[expr {$freq == 1e6 ? "low" : "high"}]
            lappend lines "noise v(out$name) vdrive lin 1 $freq $freq" "let $key = onoise_spectrum" "print $key" "setplot const"
        }
    }
    lappend lines ".endc" ".end"
    set values [printed [run_model opamp_noise [join $lines \n]] opamp_noise]
    foreach name {truth without with} {
        set $name [list [dict get $values ${name}_low] [dict get $values ${name}_high]]
    }
    lassign [meas::noise_term 1e-9 $truth $without $with {1e6 10e6}] density corner
    report [format "density %.5g V/rtHz, corner %.5g Hz, against 3e-9 and 2e6" $density $corner]
    list [near [expr {$density / 3e-9}] 1.0 1e-3] [near [expr {$corner / 2e6}] 1.0 1e-3]
} -result {1 1}

test model-13 {mixer_bb switch compression gives the IM3 current -(s3 + j s3q) A^3 / rsw} -body {
    puts "model-13: mixer_bb switch compression gives the IM3 current -(s3 + j s3q) A^3 / rsw"
    set rsw 20.0
    set amplitude 0.02
    # a compressive term with a lag and an expansive one with a lead
    set terms {lagging {2.0 -1.0} leading {-1.0 2.0}}
    set lines [list "* mixer_bb two-tone envelope"]

    # the envelope A exp(j w1 t) + A exp(j w2 t) straight on the RF nodes, baseband pairs shorted
    foreach rail {i q} phase {90 0} {
        lappend lines "v${rail}1 ${rail}1 0 dc 0 sin(0 $amplitude 20meg 0 0 $phase)" \
            "v${rail}2 x$rail ${rail}1 dc 0 sin(0 $amplitude 30meg 0 0 $phase)"
    }
    set saved {}
    foreach {name term} $terms {
        lappend lines ".model $name mixer_bb k=0.9 phi=0 rsw=$rsw rs=100 s3=[lindex $term 0] s3q=[lindex $term 1]" \
            "vsense$name xi xi$name dc 0" "n$name xi$name xq 0 0 0 0 $name"
        lappend saved i(vsense$name)
    }
    lappend lines ".control" "set num_threads=1" "tran 10p 120n 0 10p" "linearize [join $saved]" \
        "wrdata mixer_tones.txt [join $saved]" ".endc" ".end"
    set folder [run_model mixer_tones [join $lines \n]]
    lassign [meas::read_columns [file join $folder mixer_tones.txt] 4] times lagging - leading

    set result {}
    foreach {name term} $terms {
        set first [meas::dft_bin $times [set $name] 20e6 20e-9 120e-9]
        set second [meas::dft_bin $times [set $name] 30e6 20e-9 120e-9]
        set im3 [meas::dft_bin $times [set $name] 10e6 20e-9 120e-9]
        set ratio [meas::cdiv $im3 [meas::cmul [meas::cmul $first $first] [list [lindex $second 0] [expr {-[lindex $second 1]}]]]]
        set expected [cscale $term [expr {-$rsw * $rsw}]]
        report [format "%s: tone %.5g A, IM3 %.5g A, IM3 / (I1^2 conj I2) %.5g %+.5g j, expected %.5g %+.5g j" \
            $name [meas::mag $first] [meas::mag $im3] {*}$ratio {*}$expected]
        lappend result [expr {[crelative $ratio $expected] <= 0.02}]
    }
    set result
} -result {1 1}

cleanupTests
