namespace eval meas {
    # lobes of sinc^2 summed point by point, and points per lobe
    variable windowLobes 512
    variable lobePoints 32
}

proc meas::_finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

# log-log interpolation of a spectrum given at rising frequencies
proc meas::_spectrum_at {freqs psd f} {
    set last [expr {[llength $freqs] - 1}]
    if {$f <= [lindex $freqs 0]} {
        return [lindex $psd 0]
    }
    if {$f >= [lindex $freqs $last]} {
        return [lindex $psd $last]
    }
    set i [lsearch -sorted -real -bisect $freqs $f]
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs [expr {$i + 1}]]
    set s0 [lindex $psd $i]
    set s1 [lindex $psd [expr {$i + 1}]]
    return [expr {$s0 * pow($s1 / $s0, log($f / $f0) / log($f1 / $f0))}]
}

# Variance of the mean over a window of length T of a process with the
# one-sided spectrum psd (unit^2/Hz): the integral of psd(f) sinc^2(pi f T)
# from the lowest frequency up. The spectrum is held flat beyond its last
# point, where only the mean of sinc^2 is taken.
proc meas::window_variance {freqs psd window} {
    variable windowLobes
    variable lobePoints
    set me meas::window_variance
    if {![_finite $window] || $window <= 0} {
        error "$me: window must be a positive time, got \"$window\""
    }
    if {[llength $freqs] != [llength $psd]} {
        error "$me: [llength $freqs] frequencies but [llength $psd] spectrum values"
    }
    if {[llength $freqs] < 2} {
        error "$me: [llength $freqs] spectrum points, need at least 2"
    }
    set previous 0
    foreach f $freqs s $psd {
        if {![_finite $f] || $f <= $previous} {
            error "$me: frequency \"$f\" is not positive and rising"
        }
        if {![_finite $s] || $s <= 0} {
            error "$me: spectrum value \"$s\" at $f Hz is not a positive number"
        }
        set previous $f
    }

    # below the first lobe on a log grid, then lobe by lobe, trapezoids
    set pi [expr {acos(-1)}]
    set low [lindex $freqs 0]
    set first [expr {1.0 / $window}]
    set grid {}
    if {$low < $first} {
        set steps [expr {max(16, int(ceil(200 * log10($first / $low))))}]
        for {set i 0} {$i < $steps} {incr i} {
            lappend grid [expr {$low * pow($first / $low, double($i) / $steps)}]
        }
        set start 1
    } else {
        set start [expr {int(floor($low * $window))}]
        lappend grid $low
    }
    for {set lobe $start} {$lobe <= $windowLobes} {incr lobe} {
        for {set i 0} {$i < $lobePoints} {incr i} {
            set f [expr {($lobe + double($i) / $lobePoints) / $window}]
            if {$f > [lindex $grid end]} {
                lappend grid $f
            }
        }
    }
    set top [expr {($windowLobes + 1.0) / $window}]
    lappend grid $top

    set sum 0.0
    set previousF ""
    foreach f $grid {
        set x [expr {$pi * $f * $window}]
        set weight [expr {$x == 0 ? 1.0 : pow(sin($x) / $x, 2)}]
        set value [expr {[_spectrum_at $freqs $psd $f] * $weight}]
        if {$previousF ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($f - $previousF)}]
        }
        set previousF $f
        set previousValue $value
    }

    # beyond: mean of sinc^2 is 1 / (2 x^2), on the spectrum's own points
    set tail {}
    lappend tail $top
    foreach f $freqs {
        if {$f > $top} {
            lappend tail $f
        }
    }
    set previousF ""
    foreach f $tail {
        set value [expr {[_spectrum_at $freqs $psd $f] / (2.0 * pow($pi * $f * $window, 2))}]
        if {$previousF ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previousValue) * ($f - $previousF)}]
        }
        set previousF $f
        set previousValue $value
    }
    set last [lindex $tail end]
    set sum [expr {$sum + [lindex $psd end] / (2.0 * pow($pi * $window, 2) * $last)}]
    return $sum
}

# Period jitter rms (s) of a white-FM ring, one independent draw per cycle,
# that gives the frequency error rms (Hz) of a window of length T: the count
# in T moves by f sqrt(f T) sigma, so sigma_f = sigma sqrt(f^3 / T).
proc meas::white_fm_jitter {windowError frequency window} {
    set me meas::white_fm_jitter
    foreach {what value} [list "window error" $windowError frequency $frequency window $window] {
        if {![_finite $value] || $value < 0 || ($what ne "window error" && $value == 0)} {
            error "$me: $what must be a positive number, got \"$value\""
        }
    }
    return [expr {$windowError * sqrt($window / pow($frequency, 3))}]
}

# the inverse, for a jitter that a model draws per cycle
proc meas::window_error {jitter frequency window} {
    set me meas::window_error
    foreach {what value} [list jitter $jitter frequency $frequency window $window] {
        if {![_finite $value] || $value < 0 || ($what ne "jitter" && $value == 0)} {
            error "$me: $what must be a positive number, got \"$value\""
        }
    }
    return [expr {$jitter * sqrt(pow($frequency, 3) / $window)}]
}
