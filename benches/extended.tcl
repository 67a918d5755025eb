source [file join [file dirname [info script]] ring.tcl]

set ring::aggressor 1

# the transfer's nine points, and beyond them from 0 V to VDDA
set range {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
set beyond [list 0.0 0.2 1.0 [format %.2f [ring::setting SIGNOFF_VDD]]]
set vins [lsort -real [concat $range $beyond]]

set wrap 2048
set saturation 800

# ring::frequencies fails on a ring that stops or barely runs at an end of
# the inputs, and keeps that check for the other benches. Such an input is
# run once more over one code window from the transfer's window start, and
# each ring is read from its edges there, as 0 Hz below two edges.
proc measure {vin} {
    if {![catch {ring::frequencies [list $vin] extended} points options]} {
        return [lindex $points 0]
    }
    if {![regexp {^meas::edge_freq: |needs a run to} $points]} {
        return -options $options $points
    }

    set start $ring::windowStart
    set stop [expr {$start + $ring::codeWindow}]
    set point [list $vin]
    foreach edges [ring::run_deck extended_[ring::label $vin]_window $vin $stop] {
        if {[meas::edge_count $edges $start $stop] < 2} {
            lappend point 0.0
        } else {
            lappend point [meas::edge_freq $edges $start $stop 2]
        }
    }
    return $point
}

set figures {}
set counts {}
set rangeCounts {}
foreach vin $vins {
    lassign [lrange [measure $vin] 1 2] fn fp
    set countN [expr {round($fn * $ring::codeWindow)}]
    set countP [expr {round($fp * $ring::codeWindow)}]
    set count [expr {max($countN, $countP)}]
    set label [ring::label $vin]
    lappend figures \
        fn_${label}_mhz [expr {$fn / 1e6}] fp_${label}_mhz [expr {$fp / 1e6}] \
        count_n_${label} $countN count_p_${label} $countP
    lappend counts [list $vin $count]
    if {$vin in $range} {
        lappend rangeCounts $count
    } else {
        lappend figures ovr_${label} [expr {$count > $saturation}]
    }
}

# wrap margin over every input, and no saturation inside the range
lassign [lindex [lsort -integer -index 1 $counts] end] countVin countMax
lappend figures \
    count_max $countMax count_max_vin $countVin \
    wrap_margin [expr {$wrap - $countMax}] \
    range_count_max [tcl::mathfunc::max {*}$rangeCounts]

puts -nonewline [meas::format_figures $figures]
