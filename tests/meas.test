# Measurement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas loop.tcl]
source [file join $root meas noise.tcl]
source [file join $root meas rf.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build a uniformly sampled waveform from a list of {amplitude freq phase_deg}
proc synth {tones step count {shape {}}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * $step}]
        set v 0.0
        foreach tone $tones {
            lassign $tone amplitude freq phase
            set v [expr {$v + $amplitude * cos(2 * $pi * $freq * $t + $phase * $pi / 180.0)}]
        }
        if {$shape ne ""} {
            set v [{*}$shape $v]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Run ngspice on a case deck in a scratch folder and return the folder
proc run_case {deck} {
    set folder [makeDirectory run_[file rootname [file tail $deck]]]
    set here [pwd]
    cd $folder
    try {
        exec -ignorestderr ngspice -b [file normalize $deck] << "" > ngspice.log 2>@1
    } finally {
        cd $here
    }
    return $folder
}

# Single-bin DFT
test dft-1 {a two-tone signal gives each amplitude and phase} -body {
    lassign [synth {{0.3 20e6 30} {0.01 40e6 -60}} 10e-12 5000] times values
    set big [meas::dft_bin $times $values 20e6 0 50e-9]
    set small [meas::dft_bin $times $values 40e6 0 50e-9]
    list [near [meas::mag $big] 0.3 1e-9] [near [meas::phase_deg $big] 30 1e-6] \
        [near [meas::mag $small] 0.01 1e-9] [near [meas::phase_deg $small] -60 1e-6]
} -result {1 1 1 1}

test dft-2 {a window offset from zero keeps the phase referred to its start} -body {
    lassign [synth {{0.5 20e6 0}} 10e-12 20000] times values
    set z [meas::dft_bin $times $values 20e6 150e-9 200e-9]
    list [near [meas::mag $z] 0.5 1e-9] [near [meas::wrap_deg [meas::phase_deg $z]] [meas::wrap_deg [expr {360.0 * 20e6 * 150e-9}]] 1e-6]
} -result {1 1}

test dft-3 {an incoherent window fails} -body {
    lassign [synth {{0.3 20e6 0}} 10e-12 5000] times values
    meas::dft_bin $times $values 21.5e6 0 50e-9
} -returnCodes error -match glob -result {*not coherent*}

test dft-4 {non-uniform samples fail} -body {
    set times {0 1e-9 2e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9 11e-9 12e-9 13e-9}
    set values [lrepeat [llength $times] 0.1]
    meas::dft_bin $times $values 100e6 0 10e-9
} -returnCodes error -match glob -result {*uniformly*}

# Reading waveforms
test read-1 {a missing file fails} -body {
    meas::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-2 {a non-number fails} -body {
    meas::read_columns [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*non-number*}

test read-3 {a short row fails} -body {
    meas::read_columns [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*fields*}

test read-4 {an empty file fails} -setup {
    set empty [makeFile {} empty.txt]
} -body {
    meas::read_columns $empty
} -returnCodes error -match glob -result {*no data*}

# Two-tone intermodulation
proc cubic {v} {
    # gain 10 with a compressive cubic term
    expr {10.0 * ($v - 4.0 * $v * $v * $v)}
}

test iip3-1 {a known cubic gives its input IP3 from a two-tone run} -body {
    # tones at 20 and 30 MHz, IM3 at 10 MHz; sampled 10 ps over 100 ns
    set amplitude 0.01
    lassign [synth [list [list $amplitude 20e6 0] [list $amplitude 30e6 0]] 10e-12 10000 cubic] times values
    set fundamental [meas::mag [meas::dft_bin $times $values 20e6 0 100e-9]]
    set im3 [meas::mag [meas::dft_bin $times $values 10e6 0 100e-9]]
    # IP3 amplitude sqrt(4/3 * a1/a3) = sqrt(1/3) V peak, in dBm into 50 ohm
    set pin [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
    set expected [expr {10.0 * log10((1.0 / 3.0) / 100.0 / 1e-3)}]
    near [meas::iip3_dbm $pin $fundamental $im3] $expected 0.05
} -result 1

test iip3-2 {IM3 above the fundamental fails} -body {
    meas::iip3_dbm -30 0.01 0.1
} -returnCodes error -match glob -result {*not below*}

test iip3-4 {the waveform reading gives the cubic's input IP3 at the product below the tones} -body {
    set amplitude 0.01
    lassign [synth [list [list $amplitude 20e6 0] [list $amplitude 30e6 0]] 10e-12 10000 cubic] times values
    set pin [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
    set expected [expr {10.0 * log10((1.0 / 3.0) / 100.0 / 1e-3)}]
    near [meas::iip3_wave $times $values $pin 20e6 30e6 0 100e-9] $expected 0.05
} -result 1

test iip3-5 {a cubic twice as strong reads 3 dB lower} -body {
    set amplitude 0.01
    lassign [synth [list [list $amplitude 20e6 0] [list $amplitude 30e6 0]] 10e-12 10000 cubic] times values
    set pin [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
    set single [meas::iip3_wave $times $values $pin 20e6 30e6 0 100e-9]
    lassign [synth [list [list $amplitude 20e6 0] [list $amplitude 30e6 0]] 10e-12 10000 {apply {{v} {expr {10.0 * ($v - 8.0 * $v * $v * $v)}}}}] times values
    set double [meas::iip3_wave $times $values $pin 20e6 30e6 0 100e-9]
    near [expr {$single - $double}] [expr {10.0 * log10(2.0)}] 0.05
} -result 1

test iip3-6 {swapped tones read the upper product, which differs here} -body {
    # the cubic's products plus 40 MHz content that doubles the upper one only
    set amplitude 0.01
    set upper [expr {10.0 * 0.75 * 4.0 * $amplitude ** 3}]
    lassign [synth [list [list $amplitude 20e6 0] [list $amplitude 30e6 0]] 10e-12 10000 cubic] times values
    lassign [synth [list [list $upper 40e6 180]] 10e-12 10000] times extra
    set values [lmap a $values b $extra {expr {$a + $b}}]
    set pin [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
    set right [meas::iip3_wave $times $values $pin 20e6 30e6 0 100e-9]
    set swapped [meas::iip3_wave $times $values $pin 30e6 20e6 0 100e-9]
    list [near $right [expr {10.0 * log10((1.0 / 3.0) / 100.0 / 1e-3)}] 0.05] [near [expr {$right - $swapped}] [expr {10.0 * log10(2.0)}] 0.05]
} -result {1 1}

test iip3-7 {the IM3 phase of a compressive and of an expansive cubic, tones in any phase} -body {
    set amplitude 0.01
    set tones [list [list $amplitude 20e6 30] [list $amplitude 30e6 -50]]
    lassign [synth $tones 10e-12 10000 cubic] times values
    set compressive [meas::im3_phase_deg $times $values 20e6 30e6 0 100e-9]
    lassign [synth $tones 10e-12 10000 {apply {{v} {expr {10.0 * ($v + 4.0 * $v * $v * $v)}}}}] times values
    set expansive [meas::im3_phase_deg $times $values 20e6 30e6 0 100e-9]
    list [near [expr {abs($compressive)}] 180 0.01] [near $expansive 0 0.01]
} -result {1 1}

test iip3-8 {a two-tone reading of a garbled waveform file fails} -body {
    set columns [meas::read_columns [file join $cases wave_garbled.txt]]
    meas::iip3_wave [lindex $columns 0] [lindex $columns 1] -30 20e6 30e6 0 100e-9
} -returnCodes error -match glob -result {*non-number*}

test iip3-9 {a two-tone reading of a missing waveform file fails} -body {
    set columns [meas::read_columns [file join $cases no_such_two_tone.txt]]
    meas::iip3_wave [lindex $columns 0] [lindex $columns 1] -30 20e6 30e6 0 100e-9
} -returnCodes error -match glob -result {*cannot read*}

test iip3-10 {a response without its second tone fails} -body {
    set amplitude 0.01
    lassign [synth [list [list $amplitude 20e6 0]] 10e-12 10000 cubic] times values
    meas::iip3_wave $times $values -30 20e6 30e6 0 100e-9
} -returnCodes error -match glob -result {*not a two-tone response*}

test iip3-3 {the available power of a 100 ohm source} -body {
    near [meas::available_dbm [expr {sqrt(8.0 * 100.0 * 1e-7)}] 100] -40 1e-9
} -result 1

# Reflection
test s11-1 {a 150 ohm load on 100 ohm reads -13.98 dB in any phase frame} -body {
    set pi [expr {acos(-1.0)}]
    set current [list [expr {cos($pi / 6)}] [expr {sin($pi / 6)}]]
    set voltage [meas::cmul $current {150.0 0.0}]
    near [meas::s11_db $voltage $current 100] [expr {20 * log10(0.2)}] 1e-9
} -result 1

test s11-2 {50 and 200 ohm give the same mismatch} -body {
    set low [meas::s11_db {50.0 0.0} {1.0 0.0} 100]
    set high [meas::s11_db {200.0 0.0} {1.0 0.0} 100]
    list [near $low [expr {20 * log10(1 / 3.0)}] 1e-9] [near $high $low 1e-9]
} -result {1 1}

test s11-3 {a reactive part counts} -body {
    near [meas::s11_db {100.0 100.0} {1.0 0.0} 100] [expr {20 * log10(hypot(0, 100) / hypot(200, 100))}] 1e-9
} -result 1

# Phase margin
proc two_pole {f} {
    # 60 dB with poles at 1 kHz and 1 MHz
    set z [meas::cdiv {1000.0 0.0} [meas::cmul [list 1.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / 1e6}]]]]
    return $z
}

test pm-1 {a two-pole loop gives its analytic margin} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {10.0 ** (1 + $i / 100.0)}]
        lappend freqs $f
        lappend gains [two_pole $f]
    }
    # unity crossing by bisection on the analytic magnitude
    set low 1e3
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[meas::mag [two_pole $middle]] > 1} {set low $middle} else {set high $middle}
    }
    set expected [expr {180.0 - (atan($low / 1e3) + atan($low / 1e6)) * 180.0 / acos(-1.0)}]
    lassign [meas::phase_margin $freqs $gains] pm f_unity
    list [near $pm $expected 0.2] [near [expr {$f_unity / $low}] 1.0 0.01]
} -result {1 1}

# A loop of 60 dB with poles at 100 kHz and 100 MHz
proc loop_60db {f} {
    meas::cdiv {1000.0 0.0} [meas::cmul [list 1.0 [expr {$f / 1e5}]] [list 1.0 [expr {$f / 1e8}]]]
}

# Return {freqs gains} of a loop sampled 100 points a decade from 10 Hz to 100 GHz, times a factor
proc sampled {loop {factor {constant {1.0 0.0}}}} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 1000} {incr i} {
        set f [expr {10.0 ** (1 + $i / 100.0)}]
        lappend freqs $f
        lappend gains [meas::cmul [{*}$loop $f] [{*}$factor $f]]
    }
    list $freqs $gains
}

proc constant {z f} {
    return $z
}

proc rotation {degrees} {
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {cos($radians)}] [expr {sin($radians)}]
}

# A whole turn of lag (direction -1) or lead (+1) at frequency f_turn
proc turn {f_turn direction f} {
    rotation [expr {$direction * 360.0 * $f / $f_turn}]
}

# Return {pm_deg f_unity} of that loop in closed form: |T| = 1 is a quadratic in f^2
proc loop_60db_margin {} {
    set a [expr {1.0 / (1e5 * 1e5 * 1e8 * 1e8)}]
    set b [expr {1.0 / (1e5 * 1e5) + 1.0 / (1e8 * 1e8)}]
    set c [expr {1.0 - 1000.0 * 1000.0}]
    set f_unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($f_unity / 1e5) + atan($f_unity / 1e8)) * 180.0 / acos(-1.0)}]
    list $pm $f_unity
}

test pm-2 {the loop of 60 dB with poles at 100 kHz and 100 MHz reads 51.9 deg} -body {
    lassign [loop_60db_margin] expected f_expected
    lassign [meas::phase_margin {*}[sampled loop_60db]] pm f_unity
    list [format %.1f $expected] [near $pm $expected 0.1] [near [expr {$f_unity / $f_expected}] 1.0 0.01]
} -result {51.9 1 1}

test pm-6 {the same loop of the wrong sign fails, either side of the half turn} -body {
    set results {}
    foreach inverted {{-1.0 1e-9} {-1.0 -1e-9}} {
        lassign [sampled loop_60db [list constant $inverted]] freqs gains
        lappend results [catch {meas::phase_margin $freqs $gains} message] [string match {*not positive*} $message] \
            [catch {meas::inband_margin $freqs $gains} message] [string match {*not positive*} $message]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test pm-7 {a loop that starts within a quarter turn of positive passes, one beyond it fails} -body {
    lmap degrees {-85 85 -95 95} {
        catch {meas::phase_margin {*}[sampled loop_60db [list constant [rotation $degrees]]]}
    }
} -result {0 0 1 1}

test pm-8 {a delay of one period at the crossing, a whole turn of lag, keeps the margin} -body {
    lassign [loop_60db_margin] expected f_expected
    lassign [meas::phase_margin {*}[sampled loop_60db [list turn $f_expected -1]]] pm
    near $pm $expected 0.1
} -result 1

test pm-9 {a whole turn of lead at the crossing keeps the margin too} -body {
    lassign [loop_60db_margin] expected f_expected
    lassign [meas::phase_margin {*}[sampled loop_60db [list turn $f_expected 1]]] pm
    near $pm $expected 0.1
} -result 1

# A sweep that steps over half a turn of lag at 100 kHz unwraps it as lead, a whole turn off
#   True phases 0, -10, -200, -150 and -120 deg; the crossing lies halfway between the last two, at -135 deg.
proc stepped_loop {} {
    set pi [expr {acos(-1.0)}]
    set freqs {1e3 1e4 1e5 1e6 1e7}
    set gains [lmap magnitude {1000.0 300.0 100.0 10.0 0.1} degrees {0 -10 -200 -150 -120} {
        list [expr {$magnitude * cos($degrees * $pi / 180.0)}] [expr {$magnitude * sin($degrees * $pi / 180.0)}]
    }]
    list $freqs $gains
}

test pm-10 {a loop unwrapped a whole turn off gives its true margin at the crossing} -body {
    lassign [meas::phase_margin {*}[stepped_loop]] pm f_unity
    list [near $pm 45.0 1e-9] [near [expr {$f_unity / sqrt(1e13)}] 1.0 1e-9]
} -result {1 1}

test pm-11 {the same loop gives its true least margin inside the band, 20 deg past -180 deg} -body {
    lassign [meas::inband_margin {*}[stepped_loop]] margin where
    list [near $margin 20.0 1e-9] $where
} -result {1 1e5}

# A 60 dB loop with a pole at 100 kHz and one at 100 MHz, behind an AC coupling at 1 kHz
proc coupled {f} {
    set coupling [meas::cdiv [list 0.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / 1e3}]]]
    set poles [meas::cmul [list 1.0 [expr {$f / 1e5}]] [list 1.0 [expr {$f / 1e8}]]]
    return [meas::cmul $coupling [meas::cdiv {1000.0 0.0} $poles]]
}

test pm-12 {a phase lead at the lowest frequencies is no dip: the in-band margin is the crossing's} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10.0 ** (3.5 + $i / 80.0)}]
        lappend freqs $f
        lappend gains [coupled $f]
    }
    lassign [meas::phase_margin $freqs $gains] pm
    lassign [meas::inband_margin $freqs $gains] inband
    list [expr {[meas::phase_deg [lindex $gains 0]] > 10.0}] [near $inband $pm 1e-9] [near $pm 51.9 0.2]
} -result {1 1 1}

test pm-3 {a loop gain below one at the start fails} -body {
    meas::phase_margin {1e3 1e4} {{0.5 0.0} {0.1 0.0}}
} -returnCodes error -match glob -result {*below one*}

test pm-4 {a loop gain that never falls to one fails} -body {
    meas::phase_margin {1e3 1e4} {{5.0 0.0} {4.0 -1.0}}
} -returnCodes error -match glob -result {*never falls*}

test pm-5 {a garbled sample fails} -body {
    meas::phase_margin {1e3 x} {{5.0 0.0} {0.5 0.0}}
} -returnCodes error -match glob -result {*garbled*}

# A loop of 100 dB with a pole at 1 kHz and a pole-zero doublet at 100 kHz and 1 MHz
proc doublet {f} {
    set main [meas::cdiv {1e5 0.0} [list 1.0 [expr {$f / 1e3}]]]
    return [meas::cmul $main [meas::cdiv [list 1.0 [expr {$f / 1e6}]] [list 1.0 [expr {$f / 1e5}]]]]
}

test inband-1 {a phase dip inside the band sets the in-band margin, not the crossing} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {10.0 ** (1 + $i / 100.0)}]
        lappend freqs $f
        lappend gains [doublet $f]
    }
    # the doublet lags most at 316 kHz, by atan(sqrt 10) - atan(1/sqrt 10) = 54.9 deg, with |T| near 100;
    # the crossing near 10 MHz keeps about 85 deg
    set dip [expr {90.0 - atan(316.2) * 180.0 / acos(-1.0) + 90.0 - 54.9}]
    lassign [meas::inband_margin $freqs $gains] margin where
    lassign [meas::phase_margin $freqs $gains] pm
    list [near $margin $dip 0.1] [near [expr {$where / 3.162e5}] 1.0 0.03] [expr {$pm > 80}]
} -result {1 1 1}

test inband-2 {without a dip the in-band margin is the phase margin} -body {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {10.0 ** (1 + $i / 100.0)}]
        lappend freqs $f
        lappend gains [two_pole $f]
    }
    lassign [meas::phase_margin $freqs $gains] pm
    lassign [meas::inband_margin $freqs $gains] margin
    near $margin $pm 1e-9
} -result 1

test inband-3 {a garbled sample fails} -body {
    meas::inband_margin {1e3 1e4 x} {{50.0 0.0} {5.0 -1.0} {0.5 -0.5}}
} -returnCodes error -match glob -result {*garbled*}

test loop-1 {voltage and current return ratios combine to the true loop gain} -body {
    # Middlebrook: Tv = T(1 + Zs/Zl) + Zs/Zl and Ti = T(1 + Zl/Zs) + Zl/Zs
    set true {12.0 -5.0}
    set ratio {0.3 0.1}
    set inverse [meas::cdiv {1.0 0.0} $ratio]
    set tv [meas::cadd [meas::cmul $true [meas::cadd {1.0 0.0} $ratio]] $ratio]
    set ti [meas::cadd [meas::cmul $true [meas::cadd {1.0 0.0} $inverse]] $inverse]
    set t [meas::loop_gain $tv $ti]
    list [near [lindex $t 0] 12.0 1e-9] [near [lindex $t 1] -5.0 1e-9]
} -result {1 1}

test gain-1 {gain at a frequency between samples} -body {
    near [meas::gain_at {1e6 1e8} {{100.0 0.0} {1.0 0.0}} 1e7] 10.0 1e-9
} -result 1

# Worst of several
test worst-1 {the lowest value wins in either order} -body {
    list [meas::worst_min {a 61.0 b 52.5}] [meas::worst_min {b 52.5 a 61.0}]
} -result {{52.5 b} {52.5 b}}

test worst-2 {the highest value wins in either order} -body {
    list [meas::worst_max {a 12.0 b 31.0}] [meas::worst_max {b 31.0 a 12.0}]
} -result {{31.0 b} {31.0 b}}

test worst-3 {a non-number fails} -body {
    meas::worst_min {a 61.0 b nan}
} -returnCodes error -match glob -result {*not a number*}

# Noise
test noise-1 {a resistive network reads its known noise figure} -body {
    set folder [run_case [file join $cases resistive_nf.spice]]
    set densities [meas::read_noise [file join $folder noise.txt]]
    set total [dict get $densities onoise_spectrum]
    set source [meas::noise_of $densities onoise_rs]
    # F = (Rs + 2Rx)/Rs + (Rs + 2Rx)^2/(Rs RL)
    set factor [expr {220.0 / 200.0 + 220.0 * 220.0 / (200.0 * 1000.0)}]
    list [near [meas::nf_db $total $source 1.0] [expr {10 * log10($factor)}] 0.01] \
        [near [meas::nf_db $total $source [expr {1 + 1 / 4.3}]] [expr {10 * log10($factor * (1 + 1 / 4.3))}] 0.01]
} -result {1 1}

# Run the resistive network at one temperature with its reference from meas::reference_resistor
proc run_reference_case {temp} {
    set handle [open [file join $::cases resistive_nf_temp.spice] r]
    set text [read $handle]
    close $handle
    set text [string map [list @TEMP@ $temp @REFERENCE@ [meas::reference_resistor rs a p 200 $temp]] $text]
    set deck [makeFile $text resistive_nf_[string map {- m} $temp].spice]
    return [meas::read_noise [file join [run_case $deck] noise.txt]]
}

# F of the network at 300.15 K against a 200 ohm reference at 290 K
proc reference_case_nf {} {
    set excess [expr {220.0 / 200.0 + 220.0 * 220.0 / (200.0 * 1000.0) - 1.0}]
    return [expr {10 * log10(1.0 + $excess * 300.15 / 290.0)}]
}

foreach temp {27 85 -40} {
    test noise-temp-$temp "the reference makes 290 K noise at $temp C, so the figure stays put" -body {
        set densities [run_reference_case $temp]
        set total [dict get $densities onoise_spectrum]
        set source [meas::noise_of $densities onoise_rs]
        # reference noise at the output: 4kTR at 290 K, divided by 220 + 1000 against 1000
        set expected [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 200.0) * 1000.0 / 1220.0}]
        list [near [expr {$source / $expected}] 1.0 0.005] \
            [near [meas::nf_db $total $source 1.0] [reference_case_nf] 0.01]
    } -result {1 1}
}

test noise-temp-4 {a reference without a temperature fails} -body {
    meas::reference_resistor rs a p 200 ""
} -returnCodes error -match glob -result {*temperature*}

test noise-2 {the noise floor of the load is 4kTR} -body {
    set folder [run_case [file join $cases resistive_nf.spice]]
    set densities [meas::read_noise [file join $folder noise.txt]]
    # the load sees the 220 ohm of the rest of the loop in parallel
    set kt [expr {1.380649e-23 * 300.15}]
    set expected [expr {sqrt(4.0 * $kt * 1000.0) * 220.0 / 1220.0}]
    near [expr {[meas::noise_of $densities onoise_rl] / $expected}] 1.0 0.01
} -result 1

test noise-3 {contributions that match a pattern add in power} -body {
    meas::noise_of {onoise_a 3.0 onoise_b 4.0 onoise_c 100.0} {onoise_[ab]}
} -result 5.0

test noise-4 {a garbled noise listing fails} -body {
    meas::read_noise [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*unparsed*}

test noise-5a {a NaN density fails} -setup {
    set bad [makeFile "frequency = 1e7\nonoise_spectrum = nan\n" nan_noise.txt]
} -body {
    meas::read_noise $bad
} -returnCodes error -match glob -result {*non-number*}

test noise-5 {a listing without the total fails} -body {
    meas::read_noise [file join $cases noise_no_total.txt]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test noise-6 {a missing listing fails} -body {
    meas::read_noise [file join $cases no_such_noise.txt]
} -returnCodes error -match glob -result {*cannot read*}

test noise-7 {a pattern that matches nothing fails} -body {
    meas::noise_of {onoise_a 3.0} onoise_rb*
} -returnCodes error -match glob -result {*no noise contribution*}

test noise-8 {cancellation reads the main over the combined level} -body {
    list [near [meas::cancel_db 4e-9 1e-9] 12.04 0.01] [expr {[meas::cancel_db 1e-9 4e-9] < 0}]
} -result {1 1}

cleanupTests
