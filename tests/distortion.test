# Third-order term tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas spectrum.tcl]
source [file join $root meas rf.tcl]
source [file join $root benches distortion.tcl]
set scratch [file join $root build tests distortion]
file mkdir $scratch

proc report {text} {
    puts "  $text"
    flush stdout
}

# Write a baseband pair that carries w on BBIP and -w on BBIN, w being a sum of cosines {freq amplitude
# phase_deg}, over 0 to 200 ns in 0.1 ns steps, and return its path
proc write_pair {name terms} {
    global scratch
    set pi [expr {acos(-1.0)}]
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    for {set index 0} {$index < 2000} {incr index} {
        set time [expr {$index * 1e-10}]
        set value 0.0
        foreach {freq amplitude phase} $terms {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $freq * $time + $phase * $pi / 180.0)}]
        }
        puts $handle [format "%.10e %.12e %.10e %.12e" $time [expr {0.5 * $value}] $time [expr {-0.5 * $value}]]
    }
    close $handle
    return $path
}

proc polar {magnitude degrees} {
    set angle [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

test distortion-1 {im3_ratio gives IM3 / (V1^2 conj V2) of the I pair} -body {
    puts "distortion-1: im3_ratio gives IM3 / (V1^2 conj V2) of the I pair"
    # unequal tones, so that a swapped tone or a missing square shows
    set path [write_pair known {20e6 0.02 30.0 30e6 0.015 -50.0 10e6 2e-6 40.0}]
    set ratio [distortion::im3_ratio $path 100e-9 200e-9]
    set expected [polar [expr {2e-6 / (0.02 * 0.02 * 0.015)}] [expr {40.0 - 2 * 30.0 - 50.0}]]
    report [format "ratio %.5g at %.2f deg, expected %.5g at %.2f deg" \
        [meas::mag $ratio] [meas::phase_deg $ratio] [meas::mag $expected] [meas::phase_deg $expected]]
    list [expr {abs([meas::mag $ratio] / [meas::mag $expected] - 1.0) < 1e-3}] \
        [expr {abs([meas::wrap_deg [expr {[meas::phase_deg $ratio] - [meas::phase_deg $expected]}]]) < 0.1}]
} -result {1 1}

test distortion-2 {im3_ratio fails on a missing file and on a missing tone} -body {
    puts "distortion-2: im3_ratio fails on a missing file and on a missing tone"
    set missing [catch {distortion::im3_ratio [file join $scratch absent.txt] 100e-9 200e-9} message]
    report "missing file: $message"
    set path [write_pair one_tone {20e6 0.02 0.0 10e6 2e-6 0.0}]
    set lone [catch {distortion::im3_ratio $path 100e-9 200e-9} message]
    report "one tone: $message"
    list $missing $lone
} -result {1 1}

test distortion-3 {complex_term returns the complex term that moves the model onto the transistors} -body {
    puts "distortion-3: complex_term returns the complex term that moves the model onto the transistors"
    set result {}
    # a compressive term with a lag, then an expansive one with a lead, off a baseline that is not zero
    foreach term {{2.5 -1.5} {-0.8 0.6}} {
        set without {0.3 -0.2}
        set change {-1.1 0.4}
        set with [meas::cadd $without [meas::cmul $change {0.5 0.0}]]
        set transistor [meas::cadd $without [meas::cmul $change $term]]
        lassign [distortion::complex_term 0.5 $transistor $without $with] s3 s3q
        report [format "expected %.4f %+.4f j, got %.4f %+.4f j" {*}$term $s3 $s3q]
        lappend result [expr {abs($s3 - [lindex $term 0]) < 1e-9 && abs($s3q - [lindex $term 1]) < 1e-9}]
    }
    set result
} -result {1 1}

test distortion-4 {complex_term fails when the trial term changes nothing, or on a garbled value} -body {
    puts "distortion-4: complex_term fails when the trial term changes nothing, or on a garbled value"
    set still [catch {distortion::complex_term 1.0 {1.0 0.0} {0.5 0.5} {0.5 0.5}} message]
    report "no change: $message"
    set garbled [catch {distortion::complex_term 1.0 {1.0 nan} {0.5 0.5} {0.7 0.5}} message]
    report "garbled: $message"
    list $still $garbled
} -result {1 1}

test distortion-5 {lnta_own_im3 removes gm V3 from the delivered IM3 current} -body {
    puts "distortion-5: lnta_own_im3 removes gm V3 from the delivered IM3 current"
    # the LNTA delivers -(gm V3 + own); a sign slip would give own - 2 gm V3
    set gm 0.02
    set voltage {3e-7 -4e-7}
    set own {-1.5e-9 2.5e-9}
    set current [meas::csub [list [expr {-$gm * 3e-7}] [expr {$gm * 4e-7}]] $own]
    set result [distortion::lnta_own_im3 $gm $current $voltage]
    report [format "own %.4g %+.4g j, expected %.4g %+.4g j" {*}$result [expr {-[lindex $own 0]}] [expr {-[lindex $own 1]}]]
    list [expr {abs([lindex $result 0] + [lindex $own 0]) < 1e-15}] [expr {abs([lindex $result 1] + [lindex $own 1]) < 1e-15}]
} -result {1 1}

test distortion-6 {lnta_own_im3 fails without a positive gm} -body {
    puts "distortion-6: lnta_own_im3 fails without a positive gm"
    set zero [catch {distortion::lnta_own_im3 0.0 {1e-9 0.0} {1e-7 0.0}} message]
    report "zero gm: $message"
    set garbled [catch {distortion::lnta_own_im3 abc {1e-9 0.0} {1e-7 0.0}} message]
    report "garbled gm: $message"
    list $zero $garbled
} -result {1 1}

cleanupTests
