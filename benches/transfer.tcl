source [file join [file dirname [info script]] ring.tcl]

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

puts -nonewline [meas::format_figures $figures]
