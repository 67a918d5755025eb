package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]

proc relMatch {expected actual} {
    lassign $expected v tol
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($actual - $v) <= $tol * abs($v)}
}
customMatch rel relMatch

# spectrum on 20 points a decade from low to high
proc spectrum {low high density} {
    set freqs {}
    set psd {}
    set steps [expr {int(round(20 * log10($high / $low)))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$low * pow($high / $low, double($i) / $steps)}]
        lappend freqs $f
        lappend psd [apply $density $f]
    }
    return [list $freqs $psd]
}

# A white spectrum S gives S / (2 T) for the mean over T, less S f_low for
# the part below the first point.
test window-1.1 {white spectrum from 244 Hz: S (1 / 2T - f_low) within 0.05 %} -body {
    lassign [spectrum 244.140625 100e6 {f {expr {3e-12}}}] freqs psd
    meas::window_variance $freqs $psd 2e-6
} -match rel -result [list [expr {3e-12 * (1 / 4e-6 - 244.140625)}] 5e-4]

test window-1.2 {white spectrum: the mean over 4 us has half the variance of 2 us} -body {
    lassign [spectrum 1.0 1e9 {f {expr {1.0}}}] freqs psd
    expr {[meas::window_variance $freqs $psd 2e-6] / [meas::window_variance $freqs $psd 4e-6]}
} -match rel -result {2.0 1e-3}

test window-1.3 {white spectrum from 2.44 MHz, above the first null: 5066.74 Hz per unit density} -body {
    lassign [spectrum 2441406.25 1e9 {f {expr {1.0}}}] freqs psd
    meas::window_variance $freqs $psd 2e-6
} -match rel -result {5066.736 1e-3}

test window-1.4 {flicker 1/f from 244 Hz: 6.7095 per unit} -body {
    lassign [spectrum 244.140625 1e9 {f {expr {1.0 / $f}}}] freqs psd
    meas::window_variance $freqs $psd 2e-6
} -match rel -result {6.70953 1e-3}

test window-1.5 {a spectrum that stops at 1 MHz is held flat beyond it} -body {
    lassign [spectrum 1.0 1e6 {f {expr {1.0}}}] freqs psd
    meas::window_variance $freqs $psd 2e-6
} -match rel -result {249999 1e-3}

# white FM: period jitter sigma^2 = S_f / (2 f^3) for a one-sided S_f in Hz^2/Hz
test jitter-1.1 {white FM at 150 MHz: window error to per-cycle jitter} -body {
    set level 1e6
    lassign [spectrum 1.0 1e9 [list f [list expr $level]]] freqs psd
    set windowError [expr {sqrt([meas::window_variance $freqs $psd 2e-6])}]
    meas::white_fm_jitter $windowError 150e6 2e-6
} -match rel -result [list [expr {sqrt(1e6 / (2 * pow(150e6, 3)))}] 1e-3]

test jitter-1.2 {jitter back to the window error} -body {
    meas::window_error [meas::white_fm_jitter 12345.0 150e6 2e-6] 150e6 2e-6
} -match rel -result {12345.0 1e-12}

test jitter-1.3 {10 ps a cycle at 150 MHz is 13.0 kHz over 2 us} -body {
    meas::window_error 10e-12 150e6 2e-6
} -match rel -result {12990.4 1e-4}

# garbled spectra
test window-2.1 {nan in the spectrum fails} -body {
    meas::window_variance {1e3 1e4 1e5} {1e-12 nan 1e-12} 2e-6
} -returnCodes error -match glob -result {*not a positive number*}

test window-2.2 {a negative density fails} -body {
    meas::window_variance {1e3 1e4 1e5} {1e-12 -1e-12 1e-12} 2e-6
} -returnCodes error -match glob -result {*not a positive number*}

test window-2.3 {frequencies not rising fail} -body {
    meas::window_variance {1e3 1e5 1e4} {1e-12 1e-12 1e-12} 2e-6
} -returnCodes error -match glob -result {*not positive and rising*}

test window-2.4 {one point is no spectrum} -body {
    meas::window_variance {1e3} {1e-12} 2e-6
} -returnCodes error -match glob -result {*need at least 2*}

test window-2.5 {lengths that differ fail} -body {
    meas::window_variance {1e3 1e4 1e5} {1e-12 1e-12} 2e-6
} -returnCodes error -match glob -result {*3 frequencies but 2*}

test jitter-2.1 {a frequency of zero fails} -body {
    meas::white_fm_jitter 1e4 0 2e-6
} -returnCodes error -match glob -result {*frequency must be a positive number*}

test jitter-2.2 {an infinite window error fails} -body {
    meas::white_fm_jitter Inf 150e6 2e-6
} -returnCodes error -match glob -result {*window error must be a positive number*}

cleanupTests
