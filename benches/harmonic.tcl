source [file join [file dirname [info script]] ring.tcl]

# where one ring runs at twice the other, the pair can lock on a harmonic;
# the runs sit at -2, -1, 1 and 2 MHz from 2 fN = fP and from fN = 2 fP
set ring::aggressor 1

# timed from 650 ns, as the crossing benches, after the rings have settled
set ring::windowStart 650e-9
set ring::windowStop 850e-9
set points [ring::frequencies {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}]

set figures {}
foreach weights {{2 1} {1 2}} ratio {ptwice ntwice} {
    set departures {}
    lappend figures ${ratio}_vin [meas::difference_input $points 0 $weights]
    foreach run [ring::difference_runs $points {-2e6 -1e6 1e6 2e6} $ratio $weights] {
        lassign $run target vin measured
        set name [string map {- m + p . p} [format %+.0f [expr {$target / 1e6}]]]
        lappend departures [expr {($measured - $target) / 1e6}]
        lappend figures ${ratio}_${name}_mhz [expr {$measured / 1e6}]
    }
    lassign [meas::worst $departures] index departure
    lappend figures ${ratio}_departure_mhz [expr {abs($departure)}]
}
puts -nonewline [meas::format_figures $figures]
