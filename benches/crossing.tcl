source [file join [file dirname [info script]] ring.tcl]

# Where fN = fP the rings can lock through the supply and ground network
# (finding R10), with each domain's clock tree drawing from VDDD (R19).
# Runs at -2 and -1 MHz of fN - fP (below) or at 1 and 2 MHz (above), each
# over two beat periods, are held against the transfer interpolated through
# four reference points of the bench's own (a cubic, as the transfer's odd
# part needs: a quadratic through three points missed it by up to 0.6 MHz at
# the fast corner), at none of the transfer's inputs (R20). The crossing lies
# between 0.60 and 0.65 V at tt, slow and fast (design notes), at least 15 mV
# (some 7 MHz at slow, 18 MHz at fast) from every reference, so that none is
# pulled; the bench fails if a reference comes within 5 MHz of it.
#
# tclsh benches/crossing.tcl below|above: two benches, so that each ends well
# within a command bench's time-out at the fast corner.
set sides {
    below {references {0.52 0.56 0.66 0.71} targets {-2e6 -1e6}}
    above {references {0.54 0.58 0.68 0.72} targets {1e6 2e6}}
}
if {[llength $argv] != 1 || ![dict exists $sides [lindex $argv 0]]} {
    error "usage: tclsh benches/crossing.tcl below|above"
}
set side [dict get $sides [lindex $argv 0]]
set ring::aggressor 1

# Every run is timed from 650 ns: at the fast corner pring runs about 1.5 MHz
# fast 250 ns after RUN and within 0.1 MHz from 650 ns (design notes), and the
# runs must agree on that to well within the departures they judge.
set ring::windowStart 650e-9
set ring::windowStop 850e-9

set points [ring::frequencies [dict get $side references] reference]
set differences [lmap point $points {expr {[lindex $point 1] - [lindex $point 2]}}]
if {[lindex $differences 0] >= 0 || [lindex $differences end] <= 0} {
    error "fN - fP does not cross zero between the reference points\
           ([lindex $differences 0] to [lindex $differences end] Hz)"
}
foreach point $points difference $differences {
    if {abs($difference) < 5e6} {
        error "reference [lindex $point 0] V lies [expr {$difference / 1e6}] MHz from the crossing"
    }
}

set figures {}
foreach point $points {
    lassign $point vin fn fp
    lappend figures reference_[ring::label $vin]_difference_mhz [expr {($fn - $fp) / 1e6}]
}
lappend figures crossing_vin [meas::difference_input $points 0]

lassign [ring::departures $points [dict get $side targets] crossing difference] runs departure
lappend figures {*}$runs crossing_mhz $departure

puts -nonewline [meas::format_figures $figures]
