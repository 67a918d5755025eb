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
#
# Each side is a run of its own, so that each fits the 30 minutes of a
# command on a slower machine, and each repeats the four references: one run
# of both sides took 40 minutes at the fast corner on a machine about 1.8
# times slower per core (design notes, CI benchmark). The rows' condition side
# (-1 below the crossing, 1 above it) comes as SIGNOFF_SIDE; it is a number
# because signoff also writes it into every deck's header as a .param.
set references {0.53 0.57 0.67 0.71}
set sides {below {-2e6 -1e6} above {1e6 2e6}}
if {[llength $argv] != 0} {
    error "usage: tclsh benches/crossing.tcl (side from SIGNOFF_SIDE)"
}
set sign [ring::setting SIGNOFF_SIDE]
if {![string is double -strict $sign] || ($sign != -1 && $sign != 1)} {
    error "SIGNOFF_SIDE is \"$sign\"; it takes -1 (below the crossing) or 1 (above)"
}
set side [expr {$sign < 0 ? "below" : "above"}]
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

lassign [ring::departures $points [dict get $sides $side] crossing difference] runs departure
lappend figures {*}$runs ${side}_mhz $departure

puts -nonewline [meas::format_figures $figures]
