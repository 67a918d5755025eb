source [file join [file dirname [info script]] ring.tcl]

# VDDA 10 mV either side of the corner's supply, the logic supply unchanged
set step 0.010
set vin 0.60
set nominal [ring::setting SIGNOFF_VDD]
set pristine $ring::network
if {[string first "vdda vdda_pad 0 {vdd}" $pristine] < 0} {
    error "the ring decks no longer set VDDA as this bench expects"
}

set figures {}
set codes {}
foreach sign {-1 1} {
    set supply [expr {$nominal + $sign * $step}]
    set label [string map {. p} [format %.2f $supply]]
    set ring::network [string map [list "vdda vdda_pad 0 {vdd}" "vdda vdda_pad 0 $supply"] $pristine]
    lassign [lindex [ring::frequencies [list $vin] vdda_$label] 0] -> fn fp
    set code [expr {($fn - $fp) * $ring::codeWindow}]
    lappend codes $code
    lappend figures fn_${label}_mhz [expr {$fn / 1e6}] fp_${label}_mhz [expr {$fp / 1e6}] code_${label} $code
}
set ring::network $pristine

lassign $codes low high
lappend figures supply_lsb_per_mv [expr {($high - $low) / (2e3 * $step)}]
puts -nonewline [meas::format_figures $figures]
