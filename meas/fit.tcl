proc meas::polyfit {xs ys degree} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "meas::polyfit: [llength $xs] x values but [llength $ys] y values"
    }
    if {![string is integer -strict $degree] || $degree < 0} {
        error "meas::polyfit: bad degree \"$degree\""
    }
    if {$n <= $degree} {
        error "meas::polyfit: $n points cannot fit degree $degree"
    }

    # x is scaled to [-1, 1] to keep the design matrix well conditioned
    set scale 0.0
    foreach x $xs {
        if {abs($x) > $scale} { set scale [expr {abs(double($x))}] }
    }
    if {$scale == 0} {
        error "meas::polyfit: all x values are zero"
    }
    set matrix {}
    foreach x $xs {
        set u [expr {$x / $scale}]
        set row {}
        set power 1.0
        for {set j 0} {$j <= $degree} {incr j} {
            lappend row $power
            set power [expr {$power * $u}]
        }
        lappend matrix $row
    }

    set scaled [::math::linearalgebra::leastSquaresSVD $matrix $ys]
    set coeffs {}
    set j 0
    foreach b $scaled {
        lappend coeffs [expr {$b / $scale ** $j}]
        incr j
    }
    return $coeffs
}

proc meas::polyval {coeffs x} {
    set y 0.0
    foreach c [lreverse $coeffs] {
        set y [expr {$y * $x + $c}]
    }
    return $y
}

# the first of equal magnitudes wins, and the value keeps its sign
proc meas::worst {values} {
    if {[llength $values] == 0} {
        error "meas::worst: no values"
    }
    set worstIndex 0
    set worstValue [lindex $values 0]
    set i 0
    foreach v $values {
        if {abs($v) > abs($worstValue)} {
            set worstIndex $i
            set worstValue $v
        }
        incr i
    }
    return [list $worstIndex $worstValue]
}
