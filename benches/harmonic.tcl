source [file join [file dirname [info script]] ring.tcl]

# where one ring runs at twice the other, the pair can lock on a harmonic;
# the runs sit at -2, -1, 1 and 2 MHz from 2 fN = fP and from fN = 2 fP
set ring::aggressor 1

set points [ring::frequencies {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}]

set figures {}
foreach weights {{2 1} {1 2}} ratio {ptwice ntwice} {
    lappend figures ${ratio}_vin [meas::difference_input $points 0 $weights]
    lassign [ring::departures $points {-2e6 -1e6 1e6 2e6} $ratio $ratio $weights] runs departure
    lappend figures {*}$runs ${ratio}_departure_mhz $departure
}
puts -nonewline [meas::format_figures $figures]
