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
    set trim [model::trim $vvp $cubicN $cubicP [dict get $noise n] [dict get $noise p] $seed]
    if {[dict get $trim error] != 0 || [dict get $trim trimmed] != 1} {
        error "the trim at $corner failed: $trim"
    }
    lappend figures \
        trim_gain [dict get $trim gain] trim_s_lo [dict get $trim s_lo] \
        trim_low_lsb [dict get $trim low_lsb] trim_high_lsb [dict get $trim high_lsb] \
        jitter_n_ps [expr {[dict get $noise n] * 1e12}] \
        jitter_p_ps [expr {[dict get $noise p] * 1e12}]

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
