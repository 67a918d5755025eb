source [file join [file dirname [info script]] model.tcl]

# The trim runs at the reference corner alone; every other condition gives
# only its ring frequencies at the trim inputs and mid-scale, and
# benches/drift_post.tcl applies the reference's trim to them.
set reference tt
set vins {0.40 0.60 0.80}
set transferVins {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
set seed 1

# the transfer bench's deck, clock-tree current included
set ring::aggressor 1

# Stand-in for ctrl's search on the model until model::trim is in this
# branch. It applies ctrl's arithmetic to the reference points, taking each
# sum of sixteen codes as sixteen times the point's code, so neither the
# counts' truncation nor the rings' noise enters.
proc formula_trim {points} {
    set codes {}
    foreach point $points {
        lassign $point vin fn fp
        dict set codes [format %.2f $vin] [expr {($fn - $fp) * $ring::codeWindow}]
    }
    set low [expr {round(16 * [dict get $codes 0.40])}]
    set high [expr {round(16 * [dict get $codes 0.80])}]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "formula trim: S_HI - S_LO is $span"
    }
    set gain [expr {round(16.0 * 512 / $span * 2**14)}]
    if {$gain >= 2**15} {
        error "formula trim: G = [expr {$gain / 2.0**14}] is not below 2"
    }
    return [dict create gain [expr {$gain / 2.0**14}] s_lo $low trimmed 1 error 0]
}

set corner [ring::setting SIGNOFF_CORNER]
set figures [list vdda [ring::setting SIGNOFF_VDD] temp_c [ring::setting SIGNOFF_TEMP]]

if {$corner eq $reference} {
    set points [ring::frequencies $transferVins]
    set result [meas::transfer $points -window $ring::codeWindow -vcenter 0.60]
    set cubicN [dict get $result cubicN]
    set cubicP [dict get $result cubicP]
    lappend figures code_span [dict get $result code_span] \
        linearity_pct [dict get $result linearity_pct]

    set vvp [model::build]
    set noise [noise::jitter $cubicN $cubicP]
    if {[namespace which model::trim] ne ""} {
        set trim [model::trim $vvp $cubicN $cubicP [dict get $noise n] [dict get $noise p] $seed]
        set onModel 1
    } else {
        set trim [formula_trim $points]
        set onModel 0
    }
    if {[dict get $trim error] != 0 || [dict get $trim trimmed] != 1} {
        error "the trim at $corner failed: $trim"
    }
    lappend figures trim_on_model $onModel \
        trim_gain [dict get $trim gain] trim_s_lo [dict get $trim s_lo] \
        jitter_n_ps [expr {[dict get $noise n] * 1e12}] \
        jitter_p_ps [expr {[dict get $noise p] * 1e12}]
    foreach key {low_lsb high_lsb} {
        if {[dict exists $trim $key]} {
            lappend figures trim_$key [dict get $trim $key]
        }
    }

    # the three inputs that every condition runs
    set kept {}
    foreach point $points {
        if {[format %.2f [lindex $point 0]] in $vins} {
            lappend kept $point
        }
    }
    set points $kept
} else {
    set points [ring::frequencies $vins]
}

foreach point $points {
    lassign $point vin fn fp
    set label [ring::label $vin]
    lappend figures fn_${label}_mhz [expr {$fn / 1e6}] fp_${label}_mhz [expr {$fp / 1e6}]
}
puts -nonewline [meas::format_figures $figures]
