source [file join [file dirname [info script]] ring.tcl]

# Where fN = fP the rings can lock through the supply and ground network
# (finding R10), with each domain's clock tree drawing from VDDD (R19).
# Runs at -2, -1, 1 and 2 MHz of fN - fP, each over two beat periods, are held
# against the transfer interpolated through four reference points, all at
# least 20 mV (some 18 MHz) from the crossing, so that none of them is pulled,
# and none at an input of the transfer bench (R20).
set ring::aggressor 1

# The departures compare runs of the same tolerance at inputs a few mV apart,
# so the bench runs at reltol=3e-4; see the design notes for the check of
# this against reltol=1e-4 at the fast corner.
set ring::options "method=trap reltol=3e-4"

# first estimate of the crossing from two points either side of it
set outer [ring::frequencies {0.52 0.68} reference]
lassign $outer low high
lassign $low vlow fnlow fplow
lassign $high vhigh fnhigh fphigh
set dlow [expr {$fnlow - $fplow}]
set dhigh [expr {$fnhigh - $fphigh}]
if {$dlow >= 0 || $dhigh <= 0} {
    error "fN - fP does not change sign between $vlow V and $vhigh V\
           ([expr {$dlow / 1e6}] and [expr {$dhigh / 1e6}] MHz)"
}
set estimate [expr {$vlow - $dlow * ($vhigh - $vlow) / ($dhigh - $dlow)}]
if {$estimate - 0.02 <= $vlow || $estimate + 0.02 >= $vhigh} {
    error "the crossing near $estimate V leaves no room for the inner reference points"
}

# two more, 20 mV either side of the estimate
set inner [ring::frequencies [list [expr {$estimate - 0.02}] [expr {$estimate + 0.02}]] reference]
set points [list $low {*}$inner $high]

set figures [list crossing_estimate_vin $estimate]
foreach point $points {
    lassign $point vin fn fp
    set label [string map {. p} [format %.3f $vin]]
    lappend figures reference_${label}_vin $vin \
        reference_${label}_difference_mhz [expr {($fn - $fp) / 1e6}]
}
lappend figures crossing_vin [meas::difference_input $points 0]

set departures {}
foreach run [ring::difference_runs $points {-2e6 -1e6 1e6 2e6} crossing] {
    lassign $run target vin measured
    set name [string map {- m + p . p} [format %+.0f [expr {$target / 1e6}]]]
    lappend departures [expr {($measured - $target) / 1e6}]
    lappend figures difference_${name}_mhz [expr {$measured / 1e6}]
}
lassign [meas::worst $departures] index departure
lappend figures crossing_mhz [expr {abs($departure)}]

puts -nonewline [meas::format_figures $figures]
