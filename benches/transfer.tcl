source [file join [file dirname [info script]] model.tcl]

set ring::aggressor 1
set vins {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
set points [ring::frequencies $vins]
set result [meas::transfer $points -window $ring::codeWindow -vcenter 0.60]

set figures [list \
    code_span [dict get $result code_span] \
    linearity_pct [dict get $result linearity_pct] \
    even_pct [dict get $result even_pct] \
    odd_pct [dict get $result odd_pct] \
    resid_n_pct [dict get $result cubicN_resid_pct] \
    resid_p_pct [dict get $result cubicP_resid_pct]]

foreach point $points {
    lassign $point vin fn fp
    set label [ring::label $vin]
    lappend figures fn_${label}_mhz [expr {$fn / 1e6}] fp_${label}_mhz [expr {$fp / 1e6}]
}

# cubic in x = vin - 0.60 V
foreach ring {n p} key {cubicN cubicP} {
    lassign [dict get $result $key] f0 k c2 c3
    lappend figures \
        ${ring}_f0_mhz [expr {$f0 / 1e6}] \
        ${ring}_k_mhz_per_v [expr {$k / 1e6}] \
        ${ring}_c2_mhz_per_v2 [expr {$c2 / 1e6}] \
        ${ring}_c3_mhz_per_v3 [expr {$c3 / 1e6}]
}

# the model from this corner's own cubics, against the nine points
set cubicN [dict get $result cubicN]
set cubicP [dict get $result cubicP]
set vvp [model::build]
lassign [meas::model_agreement $result [model::differences $vvp $cubicN $cubicP $vins]] agreement at
lappend figures agreement_pct $agreement agreement_vin $at

# 10 kHz full-scale sine on the model at tt, with the noise estimate
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "tt"} {
    set noise [noise::jitter $cubicN $cubicP]
    lassign [model::sine $vvp $cubicN $cubicP [dict get $noise n] [dict get $noise p] 1] fin codes
    set f [open [file join [ring::setting SIGNOFF_DIR] sine_codes.txt] w]
    puts $f [join $codes \n]
    close $f
    set fit [meas::sine_fit $codes $model::rate $fin]
    lappend figures \
        sndr_db [dict get $fit sndr_db] \
        sine_amplitude_codes [dict get $fit amplitude] \
        jitter_n_ps [expr {[dict get $noise n] * 1e12}] \
        jitter_p_ps [expr {[dict get $noise p] * 1e12}]
}

puts -nonewline [meas::format_figures $figures]
