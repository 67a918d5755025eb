source [file join [file dirname [info script]] ring.tcl]

# Where fN = fP the rings can lock through the supply and ground network
# (finding R10), with each domain's clock tree drawing from VDDD (R19).
# Runs at -2 and -1 MHz of fN - fP (below) and at 1 and 2 MHz (above), each
# over two beat periods, are held against the transfer interpolated through
# four reference points of the bench's own (a cubic, as the transfer's odd
# part needs: a quadratic through three points missed it by up to 0.6 MHz at
# the fast corner), at none of the transfer's inputs (R20). The crossing lies
# between 0.60 and 0.65 V at tt, slow and fast (design notes), at least 20 mV
# from every reference, so that none is pulled; the bench fails if a
# reference comes within 5 MHz of it.
set references {0.53 0.57 0.67 0.71}
set sides {below {-2e6 -1e6} above {1e6 2e6}}
if {[llength $argv] != 0} {
    error "usage: tclsh benches/crossing.tcl"
}
set ring::aggressor 1

# every run and reference is timed from the transfer's window start, 230 ns
# after RUN, where the rings have settled (row settling)
set points [ring::frequencies $references reference]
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

foreach {side targets} $sides {
    lassign [ring::departures $points $targets crossing difference] runs departure
    lappend figures {*}$runs ${side}_mhz $departure
}

puts -nonewline [meas::format_figures $figures]
