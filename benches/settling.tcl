source [file join [file dirname [info script]] ring.tcl]

# Each ring's frequency in the transfer's window against a late window of the
# same length in the same run, at the input where the rings settle slowest at
# each corner (design notes, settling after RUN).
set slowest {tt 0.80 slow 0.80 fast 0.80}
set corner [ring::setting SIGNOFF_CORNER]
if {![dict exists $slowest $corner]} {
    error "no settling input for corner $corner"
}
set vin [dict get $slowest $corner]

set lateStart [expr {$ring::runAt + 650e-9}]
set lateStop [expr {$lateStart + $ring::windowStop - $ring::windowStart}]

ring::check_setup
set edges [ring::run_deck settling_[ring::label $vin] $vin $lateStop]

set figures [list vin $vin]
set departures {}
foreach ring {n p} ringEdges $edges {
    set early [meas::edge_freq $ringEdges $ring::windowStart $ring::windowStop $ring::minEdges]
    set late [meas::edge_freq $ringEdges $lateStart $lateStop $ring::minEdges]
    set departure [expr {abs($early - $late) / 1e6}]
    lappend departures $departure
    lappend figures \
        f${ring}_window_mhz [expr {$early / 1e6}] \
        f${ring}_late_mhz [expr {$late / 1e6}] \
        settling_${ring}_mhz $departure
}
lappend figures settling_mhz [tcl::mathfunc::max {*}$departures]

puts -nonewline [meas::format_figures $figures]
