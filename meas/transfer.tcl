namespace eval meas {
    variable transferDefaults {-window 2e-6 -vcenter 0.60 -npoints 9}
}

proc meas::transfer {points args} {
    variable transferDefaults
    set me meas::transfer

    # options
    if {[llength $args] % 2} {
        error "$me: options must be -name value pairs"
    }
    set options $transferDefaults
    foreach {name value} $args {
        if {![dict exists $transferDefaults $name]} {
            error "$me: unknown option \"$name\" (known: [dict keys $transferDefaults])"
        }
        dict set options $name $value
    }
    set window [dict get $options -window]
    set vcenter [dict get $options -vcenter]
    set npoints [dict get $options -npoints]
    if {![string is double -strict $window] || $window <= 0} {
        error "$me: window must be a positive number, got \"$window\""
    }
    if {![string is double -strict $vcenter]} {
        error "$me: vcenter must be a number, got \"$vcenter\""
    }
    if {![string is integer -strict $npoints] || $npoints < 5} {
        error "$me: npoints must be an integer >= 5, got \"$npoints\""
    }

    # points
    if {[llength $points] != $npoints} {
        error "$me: [llength $points] points, expected $npoints"
    }
    set vins {}
    set fNs {}
    set fPs {}
    set i 0
    foreach point $points {
        incr i
        if {[llength $point] != 3} {
            error "$me: point $i is \"$point\", expected {vin fN fP}"
        }
        lassign $point v fn fp
        foreach {what x} [list vin $v fN $fn fP $fp] {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "$me: point $i: $what is \"$x\", not a finite number"
            }
        }
        if {$fn <= 0 || $fp <= 0} {
            error "$me: point $i (vin $v V): ring frequency not positive\
                   (fN $fn Hz, fP $fp Hz)"
        }
        if {$i > 1 && $v <= [lindex $vins end]} {
            error "$me: point $i: vin $v V does not ascend (after [lindex $vins end] V)"
        }
        lappend vins [expr {double($v)}]
        lappend fNs [expr {double($fn)}]
        lappend fPs [expr {double($fp)}]
    }

    # ring polarity
    set v0 [lindex $vins 0]
    set v1 [lindex $vins end]
    if {!([lindex $fNs end] > [lindex $fNs 0])} {
        error "$me: NMOS-starved ring (fN) does not rise with vin:\
               [lindex $fNs 0] Hz at $v0 V, [lindex $fNs end] Hz at $v1 V\
               (swapped polarity?)"
    }
    if {!([lindex $fPs end] < [lindex $fPs 0])} {
        error "$me: PMOS-starved ring (fP) does not fall with vin:\
               [lindex $fPs 0] Hz at $v0 V, [lindex $fPs end] Hz at $v1 V\
               (swapped polarity?)"
    }

    set codes [lmap fn $fNs fp $fPs {expr {($fn - $fp) * $window}}]
    set result [dict create vin $vins code $codes window [expr {double($window)}] \
                    vcenter [expr {double($vcenter)}]]
    dict set result code_span [expr {[lindex $codes end] - [lindex $codes 0]}]

    # best-fit line and linearity
    lassign [polyfit $vins $codes 1] intercept slope
    set fullscale [expr {abs($slope) * ($v1 - $v0)}]
    if {$fullscale == 0} {
        error "$me: best-fit line of the codes is flat (no full scale)"
    }
    dict set result slope $slope
    dict set result intercept $intercept
    dict set result fullscale $fullscale
    set deviations [lmap v $vins c $codes {expr {$c - ($intercept + $slope * $v)}}]
    _putWorst result linearity $deviations $vins $fullscale

    set fmax 0.0
    foreach f [concat $fNs $fPs] {
        if {$f > $fmax} { set fmax $f }
    }
    dict set result fmax_mhz [expr {$fmax / 1e6}]

    # ring fits in vin - vcenter
    set xs [lmap v $vins {expr {$v - $vcenter}}]
    foreach {name degree} {cubic 3 quad 2} {
        set model {}
        foreach ring {N P} frequencies [list $fNs $fPs] {
            set coeffs [polyfit $xs $frequencies $degree]
            dict set result $name$ring $coeffs
            set fit [lmap x $xs {polyval $coeffs $x}]
            dict set model $ring $fit
            set deviations [lmap f $frequencies m $fit {expr {($f - $m) * $window}}]
            _putWorst result ${name}${ring}_resid $deviations $vins $fullscale
        }
        set deviations [lmap mn [dict get $model N] mp [dict get $model P] c $codes {
            expr {($mn - $mp) * $window - $c}
        }]
        if {$name eq "cubic"} {
            _putWorst result agreement $deviations $vins $fullscale
            lassign [dict get $result cubicN] n0 nk n2 n3
            lassign [dict get $result cubicP] p0 pk p2 p3
            dict set result even_pct [term_pct $xs [expr {$n2 - $p2}] 2 $window $fullscale]
            dict set result odd_pct [term_pct $xs [expr {$n3 - $p3}] 3 $window $fullscale]
        } else {
            _putWorst result quad_agreement $deviations $vins $fullscale
        }
    }
    return $result
}

proc meas::_putWorst {dictVar name deviations vins fullscale} {
    upvar 1 $dictVar result
    lassign [worst $deviations] i deviation
    dict set result ${name}_pct [expr {100.0 * abs($deviation) / $fullscale}]
    dict set result ${name}_dev $deviation
    dict set result ${name}_at [lindex $vins $i]
}

# nine-point linearity of one polynomial term alone (c x^order) in % FS,
# the even or odd part of the difference of two ring fits
proc meas::term_pct {xs coefficient order window fullscale} {
    set me meas::term_pct
    if {![string is double -strict $fullscale] || $fullscale <= 0} {
        error "$me: full scale must be a positive number, got \"$fullscale\""
    }
    set ys [lmap x $xs {expr {$coefficient * $x ** $order * $window}}]
    lassign [polyfit $xs $ys 1] intercept slope
    set deviations [lmap x $xs y $ys {expr {$y - ($intercept + $slope * $x)}}]
    lassign [worst $deviations] i deviation
    return [expr {100.0 * abs($deviation) / $fullscale}]
}

# Highest frequency of either ring, from points {vin fN fP} taken at the
# fast end of each ring and next to it. Fails when an end is not the fastest.
proc meas::ring_fmax {points} {
    set me meas::ring_fmax
    if {[llength $points] < 2} {
        error "$me: [llength $points] points, need at least 2"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "$me: point \"$point\", expected {vin fN fP}"
        }
        foreach x $point {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "$me: point \"$point\" holds \"$x\", not a finite number"
            }
        }
    }
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] lowVin lowFn lowFp
    lassign [lindex $sorted end] highVin highFn highFp
    foreach point $sorted {
        lassign $point vin fn fp
        if {$vin != $highVin && $fn >= $highFn} {
            error "$me: fN at $vin V ($fn Hz) is not below fN at the top\
                   end $highVin V ($highFn Hz)"
        }
        if {$vin != $lowVin && $fp >= $lowFp} {
            error "$me: fP at $vin V ($fp Hz) is not below fP at the bottom\
                   end $lowVin V ($lowFp Hz)"
        }
    }
    return [expr {max($highFn, $lowFp)}]
}

# Input at which a fN - b fP reaches a target (Hz), from points {vin fN fP}
# in ascending vin: the cubic through the four points nearest the bracketing
# interval, solved inside it by bisection. Weights {2 1} and {1 2} find the
# points where one ring runs at twice the other.
proc meas::difference_input {points target {weights {1 1}}} {
    set me meas::difference_input
    if {![string is double -strict $target]} {
        error "$me: target must be a number, got \"$target\""
    }
    if {[llength $weights] != 2} {
        error "$me: weights must be two numbers, got \"$weights\""
    }
    lassign $weights weightN weightP
    foreach weight $weights {
        if {![string is double -strict $weight] || $weight <= 0} {
            error "$me: weights must be positive numbers, got \"$weights\""
        }
    }
    set n [llength $points]
    if {$n < 4} {
        error "$me: $n points, need at least 4"
    }
    set vins {}
    set differences {}
    foreach point $points {
        lassign $point vin fn fp
        if {[llength $vins] && $vin <= [lindex $vins end]} {
            error "$me: vin $vin V does not ascend"
        }
        set difference [expr {$weightN * $fn - $weightP * $fp}]
        if {[llength $differences] && $difference <= [lindex $differences end]} {
            error "$me: $weightN fN - $weightP fP does not rise with vin at $vin V"
        }
        lappend vins $vin
        lappend differences $difference
    }
    if {$target < [lindex $differences 0] || $target > [lindex $differences end]} {
        error "$me: $weightN fN - $weightP fP = $target Hz lies outside the points\
               ([lindex $differences 0] to [lindex $differences end] Hz)"
    }

    # bracketing interval and the four points around it
    set i 0
    while {$i < $n - 2 && [lindex $differences $i+1] < $target} {
        incr i
    }
    set first [expr {min(max($i - 1, 0), $n - 4)}]
    set xs [lrange $vins $first $first+3]
    set ys [lrange $differences $first $first+3]

    set low [lindex $vins $i]
    set high [lindex $vins $i+1]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[_lagrange $xs $ys $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc meas::_lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Worst departure of a model's difference frequency from the transfer's
# codes, in % FS. result is what meas::transfer returns; differences holds
# {vin fN-fP} (V, Hz) of the model at the transfer's own inputs.
proc meas::model_agreement {result differences} {
    set me meas::model_agreement
    set vins [dict get $result vin]
    set codes [dict get $result code]
    if {[llength $differences] != [llength $vins]} {
        error "$me: [llength $differences] model points, expected [llength $vins]"
    }
    set deviations {}
    foreach point $differences vin $vins code $codes {
        if {[llength $point] != 2} {
            error "$me: model point \"$point\", expected {vin difference}"
        }
        lassign $point modelVin difference
        foreach x $point {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "$me: model point \"$point\" holds \"$x\", not a finite number"
            }
        }
        if {abs($modelVin - $vin) > 1e-6} {
            error "$me: model point at $modelVin V, transfer point at $vin V"
        }
        lappend deviations [expr {$difference * [dict get $result window] - $code}]
    }
    set agreement {}
    _putWorst agreement model $deviations $vins [dict get $result fullscale]
    return [list [dict get $agreement model_pct] [dict get $agreement model_at]]
}
