package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches ring.tcl]

# figures printed by a bench on ideal rings (tests/cases/ideal_rings.tcl)
proc idealFigures {bench arg kn kp} {
    set out [exec [info nameofexecutable] [file join $::here cases ideal_rings.tcl] $bench $arg $kn $kp]
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# the crossing bench's figures on one side (SIGNOFF_SIDE: -1 below, 1 above,
# "" for none)
proc crossingFigures {side arg} {
    if {$side eq ""} {
        unset -nocomplain ::env(SIGNOFF_SIDE)
    } else {
        set ::env(SIGNOFF_SIDE) $side
    }
    try {
        return [idealFigures crossing $arg 1e9 0.9e9]
    } finally {
        unset -nocomplain ::env(SIGNOFF_SIDE)
    }
}

test crossing-1.1 {ideal rings: no departure on either side, runs at their targets, each side alone} -body {
    set below [crossingFigures -1 -]
    set above [crossingFigures 1 -]
    list [expr {[dict get $below below_mhz] < 1e-6}] [expr {[dict get $above above_mhz] < 1e-6}] \
        [format %.6f [dict get $below difference_m2_mhz]] [format %.6f [dict get $below difference_m1_mhz]] \
        [format %.6f [dict get $above difference_p1_mhz]] [format %.6f [dict get $above difference_p2_mhz]] \
        [format %.4f [dict get $below crossing_vin]] [format %.4f [dict get $above crossing_vin]] \
        [dict exists $below above_mhz] [dict exists $below difference_p1_mhz] \
        [dict exists $above below_mhz] [dict exists $above difference_m1_mhz]
} -result {1 1 -2.000000 -1.000000 1.000000 2.000000 0.6000 0.6000 0 0 0 0}

test crossing-1.2 {ideal rings pulled on one side: that side reads the pull, the other none} -body {
    list [format %.3f [dict get [crossingFigures -1 pull_m] below_mhz]] \
        [format %.3f [dict get [crossingFigures 1 pull_m] above_mhz]] \
        [format %.3f [dict get [crossingFigures -1.0 pull_p] below_mhz]] \
        [format %.3f [dict get [crossingFigures 1.0 pull_p] above_mhz]]
} -result {0.300 0.000 0.000 0.300}

test crossing-2.1 {an argument fails} -body {
    crossingFigures -1 sideways
} -returnCodes error -match glob -result {*usage: tclsh benches/crossing.tcl*}

test crossing-2.2 {no side, or one that is not -1 or 1, fails} -body {
    lmap side {"" below 0 2} {
        catch {crossingFigures $side -} message
        regexp {SIGNOFF_SIDE is not set|SIGNOFF_SIDE is "\S*"; it takes -1 \(below the crossing\) or 1 \(above\)} $message
    }
} -result {1 1 1 1}

test harmonic-1.1 {ideal rings: no departure at 2 fN = fP and fN = 2 fP} -body {
    set f [idealFigures harmonic - 7e8 7e8]
    list [expr {[dict get $f ptwice_departure_mhz] < 1e-6}] [expr {[dict get $f ntwice_departure_mhz] < 1e-6}] \
        [format %.6f [dict get $f ptwice_vin]]
} -result [list 1 1 [format %.6f [expr {0.6 - 2e8 / 2.1e9}]]]

test transfer-1.1 {ideal rings: the model agrees with the nine points} -body {
    set f [idealFigures transfer - 3e8 2.5e8]
    list [format %.1f [dict get $f code_span]] [expr {[dict get $f agreement_pct] < 1e-4}] \
        [dict exists $f sndr_db]
} -result {440.0 1 0}

# 440 codes from 0.40 to 0.80 V: G = 512 / 440, S_LO = 32 x -220 (sixteen
# frames of two windows), and the trimmed codes 64 apart
test transfer-1.2 {ideal rings: ctrl's trim on the model} -body {
    set f [idealFigures transfer - 3e8 2.5e8]
    list [dict get $f trim_errors] [expr {abs([dict get $f trim_gain] - 512 / 440.0) < 0.001}] \
        [expr {abs([dict get $f trim_s_lo] + 7040) <= 2}] \
        [expr {abs([dict get $f trim_low_lsb]) < 0.5}] [expr {abs([dict get $f trim_high_lsb]) < 0.5}] \
        [lmap label {0p40 0p50 0p60 0p70 0p80} {expr {round([dict get $f trim_code_$label])}}] \
        [dict get $f trim_seeds] [dict exists $f trim_low_3sigma_lsb] [dict exists $f trim_high_3sigma_lsb] \
        [expr {[dict get $f trim_budget_low_3sigma_lsb] < 0.5}] [expr {[dict get $f trim_budget_high_3sigma_lsb] < 0.5}]
} -result {0 1 1 1 1 {-256 -128 0 128 256} 3 1 1 1 1}

# the N ring rises by 96 counts a conversion over the range, under ctrl's 100
test transfer-1.3 {ideal rings: a trim that raises TRIM_ERR leaves out the trim figures, not the others} -body {
    set f [idealFigures transfer - 1.2e8 2.5e8]
    list [dict get $f trim_errors] [dict exists $f trim_gain] [dict exists $f trim_low_lsb] \
        [dict exists $f trim_low_3sigma_lsb] [format %.1f [dict get $f code_span]] [dict exists $f agreement_pct]
} -result {1 0 0 0 296.0 1}

test extended-1.1 {ideal rings: counts beyond the range, a stopped ring read as 0, the wrap margin} -setup {
    set env(SIGNOFF_VDD) 1.26
} -body {
    set f [idealFigures extended - 3e8 4e8]
    list [dict get $f count_n_0p00] [dict get $f count_p_0p00] [dict get $f ovr_0p00] \
        [dict get $f fp_1p26_mhz] [dict get $f count_p_1p26] [dict get $f count_n_1p26] [dict get $f ovr_1p26] \
        [dict get $f count_max] [dict get $f wrap_margin] [dict get $f range_count_max] [dict exists $f ovr_0p60]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {40 880 1 0 0 796 0 880 1168 560 0}

test drift-1.1 {ideal rings away from the reference: the three inputs only, no trim} -setup {
    array set env {SIGNOFF_CORNER tt_hot SIGNOFF_VDD 1.2 SIGNOFF_TEMP 85}
} -body {
    set f [idealFigures drift - 3e8 3e8]
    list [lsort [dict keys $f]] [format %.3f [dict get $f fn_0p40_mhz]] [format %.3f [dict get $f fp_0p80_mhz]] \
        [dict get $f temp_c]
} -cleanup {
    unset env(SIGNOFF_CORNER) env(SIGNOFF_VDD) env(SIGNOFF_TEMP)
} -result {{fn_0p40_mhz fn_0p60_mhz fn_0p80_mhz fp_0p40_mhz fp_0p60_mhz fp_0p80_mhz temp_c vdda} 140.000 140.000 85}

test drift-1.2 {ideal rings at the reference: ctrl's trim on the model of the nine points} -setup {
    array set env {SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27}
} -body {
    set f [idealFigures drift - 3e8 3e8]
    list [format %.3f [dict get $f code_span]] [expr {abs([dict get $f trim_s_lo] + 7680) <= 32}] \
        [expr {abs([dict get $f trim_gain] - 512 / 480.0) < 0.001}] [dict exists $f fn_0p45_mhz] \
        [format %.3f [dict get $f fn_0p80_mhz]]
} -cleanup {
    unset env(SIGNOFF_CORNER) env(SIGNOFF_VDD) env(SIGNOFF_TEMP)
} -result [list 480.000 1 1 0 260.000]

# the residual table from run folders in tests/cases/drift
proc driftPost {args} {
    exec [info nameofexecutable] [file join $::here .. benches drift_post.tcl] [file join $::here cases drift] {*}$args
}

test drift-2.1 {the reference's trim applied to another condition} -body {
    set lines [split [driftPost tt tt_hot] \n]
    list [lindex $lines 0] [regexp -all -inline {\S+} [lindex $lines 8]] [regexp -all -inline {\S+} [lindex $lines 12]]
} -result [list {trim at tt: ctrl's search on the model, G = 1.066650, S_LO = -7680} \
    {tt_hot (1.20 V, 85 C) 0.80 +248.0 +264.5 +256 +8.5} \
    {tt_hot (1.20 V, 85 C) 503.5 -1.67 +10.7 +10.7}]

test drift-2.2 {a condition without a run folder fails} -body {
    driftPost tt tt_hot,tt_vdda_high
} -returnCodes error -match glob -result {drift: tt_vdda_high: no run folder *tt_vdda_high (make drift runs it)}

test drift-2.3 {a figure that is not a number fails} -body {
    driftPost tt tt_cold
} -returnCodes error -match glob -result {drift: tt_cold: *command.log: meas::parse_figures: fp_0p40_mhz is "nan", not a finite number}

test drift-2.4 {a run that stopped early fails with its last line} -body {
    driftPost tt tt_vdda_low
} -returnCodes error -match glob -result {drift: tt_vdda_low: * holds no fn_0p60_mhz (its last line: "Error: ngspice failed")}

test drift-2.5 {a reference without a trim fails} -body {
    driftPost tt_hot tt
} -returnCodes error -match glob -result {drift: tt_hot: * holds no trim_gain *}

test settling-1.1 {ideal rings: no departure from the transfer's window to the late one} -setup {
    set env(SIGNOFF_CORNER) tt
} -body {
    set f [idealFigures settling - 3e8 2.5e8]
    list [expr {[dict get $f settling_mhz] < 1e-6}] [format %.2f [dict get $f vin]] \
        [format %.3f [dict get $f fn_late_mhz]] [format %.3f [dict get $f fp_window_mhz]]
} -cleanup {
    unset env(SIGNOFF_CORNER)
} -result {1 0.80 260.000 150.000}

test settling-2.1 {a corner with no settling input fails} -setup {
    set env(SIGNOFF_CORNER) slow_hv
} -body {
    idealFigures settling - 3e8 2.5e8
} -cleanup {
    unset env(SIGNOFF_CORNER)
} -returnCodes error -match glob -result {*no settling input for corner slow_hv*}

# the log check of the ring decks (ring::check_log)
proc logFile {name text} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ring-log-[pid]-$name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test log-1.1 {a singular matrix that gmin stepping resolves passes} -body {
    ring::check_log [logFile a "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"]
} -result {}

test log-1.2 {the warning after other text on its line, as the kit's models print it} -body {
    ring::check_log [logFile b "Note: Starting dynamic gmin stepping\nOSDI(debug) n.x1: WARNING: V(i2,c) voltage iWarning: singular matrix:  check node xcore.h4\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"]
} -result {}

test log-2.1 {a singular matrix in the transient fails} -body {
    ring::check_log [logFile c "Note: Dynamic gmin stepping completed\nInitial Transient Solution\nWarning: singular matrix:  check node y\n"]
} -returnCodes error -match glob -result {*singular matrix:  check node y}

test log-2.2 {a singular matrix that gmin stepping did not resolve fails} -body {
    ring::check_log [logFile d "Warning: singular matrix:  check node x\nNote: Starting dynamic gmin stepping\nInitial Transient Solution\n"]
} -returnCodes error -match glob -result {*gmin stepping did not complete the operating point}

test log-2.3 {an error line fails} -body {
    ring::check_log [logFile e "Initial Transient Solution\nError: no such vector\n"]
} -returnCodes error -match glob -result {*Error: no such vector}

file delete {*}[glob -nocomplain [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ring-log-[pid]-*]]
cleanupTests
