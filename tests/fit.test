# Model parameter fit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# Two tones of 50 mV at 20 and 30 MHz in any phase, sampled every 10 ps over 100 ns
proc tones {t} {
    set pi [expr {acos(-1.0)}]
    expr {0.05 * cos(2 * $pi * 20e6 * $t + 0.5) + 0.05 * cos(2 * $pi * 30e6 * $t - 0.9)}
}

# Return the LNTA's two-tone phasors when it draws gm v + g3 v^3 out of its output
proc lnta_phasors {gm g3} {
    set times {}
    set voltages {}
    set currents {}
    for {set n 0} {$n < 10000} {incr n} {
        set t [expr {$n * 10e-12}]
        set v [tones $t]
        lappend times $t
        lappend voltages $v
        lappend currents [expr {-($gm * $v + $g3 * $v * $v * $v)}]
    }
    set phasors {}
    foreach name {bb ilnta} wave [list $voltages $currents] {
        dict set phasors $name [lmap freq {20e6 30e6 10e6} {meas::dft_bin $times $wave $freq 0 100e-9}]
    }
    return $phasors
}

# LNTA cubic
test fit-lnta-1 {a compressive and an expansive cubic give their g3 back, with its sign} -body {
    lmap g3 {-0.02 0.02} {
        lassign [meas::lnta_cubic [lnta_phasors 0.013 $g3]] real quadrature
        list [expr {[relative $real $g3] <= 1e-6}] [near $quadrature 0.0 1e-8]
    }
} -result {{1 1} {1 1}}

test fit-lnta-2 {the cubic does not follow gm} -body {
    lassign [meas::lnta_cubic [lnta_phasors 0.026 0.01]] real
    expr {[relative $real 0.01] <= 1e-6}
} -result 1

test fit-lnta-3 {missing or garbled phasors fail} -body {
    set phasors [lnta_phasors 0.013 -0.02]
    set garbled $phasors
    dict set garbled ilnta [lreplace [dict get $phasors ilnta] 2 2 {1e-6 nan}]
    list \
        [catch {meas::lnta_cubic [dict remove $phasors ilnta]} message] [string match {*three of ilnta*} $message] \
        [catch {meas::lnta_cubic $garbled} message] [string match {*not a complex number*} $message] \
        [catch {meas::lnta_cubic [dict replace $phasors bb [lrange [dict get $phasors bb] 0 1]]}]
} -result {1 1 1 1 1}

# Op-amp pole
proc one_pole {a0 f1 f} {
    meas::cdiv [list $a0 0.0] [list 1.0 [expr {$f / $f1}]]
}

test fit-opamp-1 {a one-pole op-amp gives its gain and pole back} -body {
    lassign [meas::opamp_pole [one_pole 2000.0 3e5 0.0] [one_pole 2000.0 3e5 20e6] 20e6] a0 f1
    list [expr {[relative $a0 2000.0] <= 1e-12}] [expr {[relative $f1 3e5] <= 1e-9}]
} -result {1 1}

test fit-opamp-2 {the low-frequency gain taken at 10 kHz moves the pole by little} -body {
    lassign [meas::opamp_pole [one_pole 2000.0 3e5 10e3] [one_pole 2000.0 3e5 20e6] 20e6] a0 f1
    list [expr {[relative $a0 2000.0] <= 1e-3}] [expr {[relative $f1 3e5] <= 1e-3}]
} -result {1 1}

test fit-opamp-3 {a gain that does not fall, or a garbled one, fails} -body {
    list \
        [catch {meas::opamp_pole {100.0 0.0} {0.0 100.0} 20e6} message] [string match {*not below*} $message] \
        [catch {meas::opamp_pole {100.0 0.0} {x 1.0} 20e6} message] [string match {*not a complex number*} $message] \
        [catch {meas::opamp_pole {100.0 0.0} {10.0 1.0} {}} message] [string match {*not a number*} $message]
} -result {1 1 1 1 1 1}

# Slice parameters
set slice_truth {rb 120.0 rf1 1500.0 cf1 0.9e-12 rf2 800.0 cf2 0.2e-12 gm 0.015 gm_phase_deg -7.0
    cinl 1.5e-12 a0m 900.0 f1m 2e6 a0a 1200.0 f1a 3e6}

# Return one side's phasors of the slice's half circuit at one frequency, for a drive of bb
#   The LNTA delivers -gm bb into the aux TIA input; each op-amp gives -A(f) of its input.
proc slice_phasors {p freq bb} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $freq}]
    set main_amp [one_pole [dict get $p a0m] [dict get $p f1m] $freq]
    set aux_amp [one_pole [dict get $p a0a] [dict get $p f1a] $freq]
    set y1 [list [expr {1.0 / [dict get $p rf1]}] [expr {$omega * [dict get $p cf1]}]]
    set y2 [list [expr {1.0 / [dict get $p rf2]}] [expr {$omega * [dict get $p cf2]}]]

    # main TIA: (bb - in) / RB = in (1 + A) Y1
    set loop [meas::cmul [meas::cadd {1.0 0.0} $main_amp] $y1]
    set in [meas::cdiv $bb [meas::cadd {1.0 0.0} [meas::cscale [dict get $p rb] $loop]]]
    set main [meas::cscale -1.0 [meas::cmul $main_amp $in]]
    set irb [meas::cmul $in $loop]

    # aux TIA: ilnta = lnta (1 + A) Y2
    set ilnta [meas::cscale -1.0 [meas::cmul [polar [dict get $p gm] [dict get $p gm_phase_deg]] $bb]]
    set lnta [meas::cdiv $ilnta [meas::cmul [meas::cadd {1.0 0.0} $aux_amp] $y2]]
    set aux [meas::cscale -1.0 [meas::cmul $aux_amp $lnta]]

    set isrc [meas::cadd $irb [meas::cmul [list 0.0 [expr {$omega * [dict get $p cinl]}]] $bb]]
    dict create bb $bb in $in main $main lnta $lnta aux $aux irb $irb ilnta $ilnta isrc $isrc
}

test fit-slice-1 {the slice's half circuit gives every parameter back} -body {
    set low [slice_phasors $slice_truth 10e3 {0.3 0.1}]
    set here [slice_phasors $slice_truth 20e6 {0.3 0.1}]
    set fitted [meas::slice_parameters $low $here 20e6]
    set result {}
    dict for {name value} $slice_truth {
        set tolerance [expr {[string match {[af][01][ma]} $name] ? 1e-4 : 1e-9}]
        if {$name eq "gm_phase_deg"} {
            lappend result [near [dict get $fitted $name] $value 1e-9]
        } else {
            lappend result [expr {[relative [dict get $fitted $name] $value] <= $tolerance}]
        }
    }
    lappend result [dict get $fitted f2m] [dict get $fitted f2a]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1e15 1e15}

test fit-slice-2 {a slice without a current through RB, or with a garbled phasor, fails} -body {
    set low [slice_phasors $slice_truth 10e3 {0.3 0.1}]
    set here [slice_phasors $slice_truth 20e6 {0.3 0.1}]
    list \
        [catch {meas::slice_parameters $low [dict remove $here irb] 20e6} message] [string match {*no irb*} $message] \
        [catch {meas::slice_parameters [dict replace $low aux {1.0}] $here 20e6} message] [string match {*not a complex*} $message] \
        [catch {meas::slice_parameters $low $here x} message] [string match {*not a number*} $message]
} -result {1 1 1 1 1 1}

# Scaled term
test fit-scaled-1 {a term of either sign is scaled to the transistors' change, with the phase between} -body {
    set without {2e-4 -1e-4}
    set with {2.5e-4 3e-4}
    set change [meas::csub $with $without]
    lmap term {0.37 -0.37} {
        # the transistors' change is term / trial times the model's, turned by 10 degrees
        set transistor [meas::cadd $without [meas::cmul [polar [expr {$term / 2.0}] 10.0] $change]]
        lassign [meas::scaled_term 2.0 $transistor $without $with] value phase
        list [expr {[relative $value $term] <= 1e-9}] [near $phase 10.0 1e-6]
    }
} -result {{1 1} {1 1}}

test fit-scaled-2 {a trial term that changes nothing, or a garbled phasor, fails} -body {
    list \
        [catch {meas::scaled_term 1.0 {1.0 0.0} {2.0 0.0} {2.0 0.0}} message] [string match {*changed nothing*} $message] \
        [catch {meas::scaled_term 1.0 {1.0} {2.0 0.0} {3.0 0.0}} message] [string match {*not a complex*} $message]
} -result {1 1 1 1}

# Noise term
#   The source reaches the output with a gain of 2 at 1 MHz and 1.5 at 10 MHz, beside other noise.
proc noise_case {white corner} {
    set trial 1e-9
    set without {}
    set with {}
    set transistor {}
    foreach f {1e6 10e6} gain {2.0 1.5} other {1.5e-9 1.2e-9} {
        lappend without $other
        lappend with [expr {hypot($other, $gain * $trial)}]
        lappend transistor [expr {sqrt($other * $other + $gain * $gain * $white * $white * (1.0 + $corner / $f))}]
    }
    list $trial $transistor $without $with
}

test fit-noise-1 {a white density with a flicker corner comes back} -body {
    lassign [meas::noise_term {*}[noise_case 3e-9 2e6] {1e6 10e6}] density corner
    list [expr {[relative $density 3e-9] <= 1e-9}] [expr {[relative $corner 2e6] <= 1e-9}]
} -result {1 1}

test fit-noise-2 {white noise alone has no corner} -body {
    lassign [meas::noise_term {*}[noise_case 3e-9 0.0] {1e6 10e6}] density corner
    list [expr {[relative $density 3e-9] <= 1e-9}] [near $corner 0.0 1.0]
} -result {1 1}

test fit-noise-3 {a source that adds nothing, noise falling faster than 1/f, or swapped frequencies fail} -body {
    lassign [noise_case 3e-9 2e6] trial transistor without with
    list \
        [catch {meas::noise_term $trial $transistor $without $without {1e6 10e6}} message] [string match {*added nothing*} $message] \
        [catch {meas::noise_term $trial {1e-7 1.3e-9} $without $with {1e6 10e6}} message] [string match {*faster than 1/f*} $message] \
        [catch {meas::noise_term $trial $transistor $without $with {10e6 1e6}} message] [string match {*ascending*} $message]
} -result {1 1 1 1 1 1}

test fit-noise-4 {a missing or garbled density fails} -body {
    lassign [noise_case 3e-9 2e6] trial transistor without with
    list \
        [catch {meas::noise_term $trial [lrange $transistor 0 0] $without $with {1e6 10e6}} message] [string match {*two values*} $message] \
        [catch {meas::noise_term $trial [list 1e-9 nan] $without $with {1e6 10e6}} message] [string match {*not a number*} $message]
} -result {1 1 1 1}

# Mixer
#   kc 0.85 at 0.2 rad, RSW 18 ohm, CRF 0.6 pF and CN 12 pF, LO at 1 GHz and IF at 20 MHz
set mixer_truth {k 0.85 phi 0.2 rsw 18.0 crf 0.6e-12 cn 12e-12}

# Return a run {load x current vb} of the mixer's baseband equivalent for a port voltage x
#   env = (x - kc vb) / RSW, and vb Y = conj(kc) env / 2 - gsh vb with Y of 2 loads and CN / 2
proc mixer_run {p load x} {
    set pi [expr {acos(-1.0)}]
    set kc [polar [dict get $p k] [expr {[dict get $p phi] * 180.0 / $pi}]]
    set rsw [dict get $p rsw]
    set k2 [expr {[dict get $p k] ** 2}]
    set gsh [expr {(1.0 - $k2) / (2.0 * (100.0 + $rsw))}]
    set admittance [list [expr {1.0 / (2.0 * $load) + $gsh}] [expr {2.0 * $pi * 20e6 * [dict get $p cn] / 2.0}]]
    set vb [meas::cdiv [meas::cmul [meas::conj $kc] $x] [meas::cadd [meas::cscale [expr {2.0 * $rsw}] $admittance] [list $k2 0.0]]]
    set env [meas::cscale [expr {1.0 / $rsw}] [meas::csub $x [meas::cmul $kc $vb]]]
    set current [meas::cadd $env [meas::cmul [list 0.0 [expr {2.0 * $pi * 1.02e9 * [dict get $p crf]}]] $x]]
    list $load $x $current $vb
}

test fit-mixer-1 {runs made from the mixer's own equations give its parameters back} -body {
    set runs [list [mixer_run $mixer_truth 60 {0.02 0.01}] [mixer_run $mixer_truth 240 {-0.01 0.015}]]
    lassign [meas::mixer_fit $runs 36.0 1e9 20e6] kc rsw crf cn residual
    list [expr {[relative [meas::mag $kc] 0.85] <= 1e-6}] [near [expr {atan2([lindex $kc 1], [lindex $kc 0])}] 0.2 1e-6] \
        [expr {[relative $rsw 18.0] <= 1e-6}] [expr {[relative $crf 0.6e-12] <= 1e-5}] \
        [expr {[relative $cn 12e-12] <= 1e-5}] [expr {$residual <= 1e-9}]
} -result {1 1 1 1 1 1}

test fit-mixer-2 {a negative phase and another start give the same kind of answer} -body {
    set truth [dict merge $mixer_truth {phi -0.3 rsw 25.0}]
    set runs [list [mixer_run $truth 240 {0.02 0.01}] [mixer_run $truth 60 {0.01 -0.02}]]
    lassign [meas::mixer_fit $runs 15.0 1e9 20e6] kc rsw
    list [near [expr {atan2([lindex $kc 1], [lindex $kc 0])}] -0.3 1e-6] [expr {[relative $rsw 25.0] <= 1e-6}]
} -result {1 1}

test fit-mixer-3 {one run, a garbled run or a run without a load fails} -body {
    set good [mixer_run $mixer_truth 60 {0.02 0.01}]
    list \
        [catch {meas::mixer_fit [list $good] 36.0 1e9 20e6} message] [string match {*at least two runs*} $message] \
        [catch {meas::mixer_fit [list $good [lreplace $good 2 2 {1e-3}]] 36.0 1e9 20e6} message] [string match {*not a complex*} $message] \
        [catch {meas::mixer_fit [list $good [lreplace $good 0 0 0]] 36.0 1e9 20e6} message] [string match {*no load*} $message]
} -result {1 1 1 1 1 1}

cleanupTests
