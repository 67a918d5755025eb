source [file join [file dirname [info script]] ring.tcl]

# a shorter window than the transfer's, since the ceiling needs no 0.1 LSB
set ring::windowStart 150e-9
set ring::windowStop 280e-9

# each ring at its fast end and one step inside it
set points [ring::frequencies {0.40 0.45 0.75 0.80}]
set fmax [meas::ring_fmax $points]

set figures [list fmax_mhz [expr {$fmax / 1e6}]]
foreach point $points {
    lassign $point vin fn fp
    set label [ring::label $vin]
    lappend figures fn_${label}_mhz [expr {$fn / 1e6}] fp_${label}_mhz [expr {$fp / 1e6}]
}
puts -nonewline [meas::format_figures $figures]
