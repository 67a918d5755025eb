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

# noise estimate from .noise at this corner, for the sine and the trim
set noise [noise::jitter $cubicN $cubicP]
set jitterN [dict get $noise n]
set jitterP [dict get $noise p]
lappend figures jitter_n_ps [expr {$jitterN * 1e12}] jitter_p_ps [expr {$jitterP * 1e12}]

# 10 kHz full-scale sine on the model at tt
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "tt"} {
    lassign [model::sine $vvp $cubicN $cubicP $jitterN $jitterP 1] fin codes
    set f [open [file join [ring::setting SIGNOFF_DIR] sine_codes.txt] w]
    puts $f [join $codes \n]
    close $f
    set fit [meas::sine_fit $codes $model::rate $fin]
    lappend figures \
        sndr_db [dict get $fit sndr_db] \
        sine_amplitude_codes [dict get $fit amplitude]
}

# ctrl's trim on the model, seed 1 with the nine points, then further seeds,
# which move the noise and the rings' phases. A trim that raises TRIM_ERR
# leaves out the figures that it would give, so that their rows fail while
# every other figure is still judged; trim_errors counts such seeds.
set trim [model::trim $vvp $cubicN $cubicP $jitterN $jitterP 1 $vins]
set errors [dict get $trim error]
if {!$errors} {
    set gain [dict get $trim gain]
    lappend figures \
        trim_gain $gain \
        trim_s_lo [dict get $trim s_lo] \
        trim_low_lsb [dict get $trim low_lsb] \
        trim_high_lsb [dict get $trim high_lsb]
    foreach point [dict get $trim codes] {
        lassign $point vin code
        lappend figures trim_code_[ring::label $vin] $code
    }

    set lows [list [dict get $trim low_lsb]]
    set highs [list [dict get $trim high_lsb]]
    for {set seed 2} {$seed <= $model::trimSeeds} {incr seed} {
        set run [model::trim $vvp $cubicN $cubicP $jitterN $jitterP $seed {}]
        if {[dict get $run error]} {
            incr errors
            continue
        }
        lappend lows [dict get $run low_lsb]
        lappend highs [dict get $run high_lsb]
    }
    if {!$errors} {
        foreach end {low high} values [list $lows $highs] {
            set spread [meas::three_sigma $values]
            lappend figures \
                trim_${end}_mean_lsb [dict get $spread mean] \
                trim_${end}_sigma_lsb [dict get $spread sigma] \
                trim_${end}_3sigma_lsb [dict get $spread three_sigma]
        }
        lappend figures trim_seeds $model::trimSeeds
    }

    # budget from each ring's mean count and noise at the trim inputs
    set codeNoise [expr {hypot([dict get $noise window_n_hz], [dict get $noise window_p_hz]) * $ring::codeWindow}]
    set ends {}
    foreach vin {0.40 0.80} {
        set rings {}
        foreach cubic [list $cubicN $cubicP] jitter [list $jitterN $jitterP] {
            set f [meas::polyval $cubic [expr {$vin - 0.60}]]
            lappend rings [expr {$f * $ring::codeWindow}] \
                [expr {[meas::window_error $jitter $f $ring::codeWindow] * $ring::codeWindow}]
        }
        lappend ends $rings
    }
    set budget [meas::trim_budget {*}$ends]
    lappend figures code_noise_lsb $codeNoise
    foreach end {low high} {
        lappend figures \
            trim_budget_${end}_mean_lsb [dict get $budget ${end}_mean] \
            trim_budget_${end}_sigma_lsb [dict get $budget ${end}_sigma] \
            trim_budget_${end}_3sigma_lsb [dict get $budget ${end}_budget]
    }
}
lappend figures trim_errors $errors

puts -nonewline [meas::format_figures $figures]
