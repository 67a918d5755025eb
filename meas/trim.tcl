namespace eval meas {
    # trimmed scale: -256 at the low trim input, +256 at the high one
    variable trimScale 256
    variable trimFraction 14

    # windows in a trim sum (sixteen frames of two), and codes measured
    variable trimWindows 32
    variable trimCodes 16
}

proc meas::_integer {value} {
    return [string is entier -strict $value]
}

# G from ctrl's gain register, an unsigned word with trimFraction fractional bits
proc meas::trim_gain {word} {
    variable trimFraction
    if {![_integer $word] || $word < 0 || $word >= (2 << $trimFraction)} {
        error "meas::trim_gain: gain word \"$word\" is not an unsigned [expr {$trimFraction + 1}]-bit number"
    }
    return [expr {double($word) / (1 << $trimFraction)}]
}

# Mean code of each run of conversions: counts gives the length of each run,
# in order. Every conversion is a dict with vin, code and ovr; a run must hold
# one input, and no conversion may over-range. Returns {vin mean} per run.
proc meas::code_means {conversions counts} {
    set me meas::code_means
    set total 0
    foreach count $counts {
        if {![_integer $count] || $count < 1} {
            error "$me: run length \"$count\" is not a whole number of at least 1"
        }
        incr total $count
    }
    if {$total != [llength $conversions]} {
        error "$me: [llength $conversions] conversions for runs of $total"
    }
    set means {}
    set start 0
    foreach count $counts {
        set run [lrange $conversions $start [expr {$start + $count - 1}]]
        set vin [dict get [lindex $run 0] vin]
        if {![_finite $vin]} {
            error "$me: input \"$vin\" is not a number"
        }
        set sum 0
        foreach conversion $run {
            foreach key {vin code ovr} {
                if {![dict exists $conversion $key]} {
                    error "$me: a conversion has no $key: \"$conversion\""
                }
                set $key [dict get $conversion $key]
            }
            if {![_finite $vin] || abs($vin - [dict get [lindex $run 0] vin]) > 1e-9} {
                error "$me: a run mixes inputs [dict get [lindex $run 0] vin] and $vin V"
            }
            if {![_integer $code] || $code < -1024 || $code > 1023} {
                error "$me: code \"$code\" at $vin V is not an 11-bit signed number"
            }
            if {$ovr ne "0"} {
                error "$me: the conversion at $vin V over-ranges (OVR \"$ovr\")"
            }
            incr sum $code
        }
        lappend means [list $vin [expr {double($sum) / $count}]]
        incr start $count
    }
    return $means
}

# signed errors of the mean trimmed codes at the two trim inputs, in LSB
proc meas::trim_errors {lowMean highMean} {
    variable trimScale
    foreach value [list $lowMean $highMean] {
        if {![_finite $value]} {
            error "meas::trim_errors: mean code \"$value\" is not a number"
        }
    }
    return [list [expr {$lowMean + $trimScale}] [expr {$highMean - $trimScale}]]
}

# |mean| + 3 sigma of a sample, sigma with N - 1
proc meas::three_sigma {values} {
    set me meas::three_sigma
    set n [llength $values]
    if {$n < 2} {
        error "$me: $n values, need at least 2"
    }
    set sum 0.0
    foreach value $values {
        if {![_finite $value]} {
            error "$me: value \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($n - 1))}]
    return [dict create mean $mean sigma $sigma three_sigma [expr {abs($mean) + 3 * $sigma}]]
}

# Probability of each count of one ring in a window, as a list of
# {count probability}, for a mean count (f T) with the phase at the opening
# edge uniform over a period and Gaussian noise of sigma counts rms. A
# uniform phase alone gives the two counts around the mean, weighted by
# the triangle 1 - |mean - count|, and the noise smooths that triangle.
proc meas::count_distribution {mean sigma} {
    set me meas::count_distribution
    if {![_finite $mean] || $mean < 0} {
        error "$me: mean count \"$mean\" is not a number of at least 0"
    }
    if {![_finite $sigma] || $sigma < 0} {
        error "$me: sigma \"$sigma\" is not a number of at least 0"
    }
    if {$sigma == 0} {
        set offsets {0.0}
        set weights {1.0}
    } else {
        set offsets {}
        set weights {}
        for {set i -120} {$i <= 120} {incr i} {
            lappend offsets [expr {$i * $sigma / 20.0}]
            lappend weights [expr {exp(-0.5 * ($i / 20.0) ** 2)}]
        }
    }
    set total [tcl::mathop::+ {*}$weights]
    set distribution {}
    set spread [expr {6 * $sigma + 1}]
    for {set count [expr {int(floor($mean - $spread))}]} {$count <= int(ceil($mean + $spread))} {incr count} {
        set probability 0.0
        foreach offset $offsets weight $weights {
            set triangle [expr {1 - abs($mean + $offset - $count)}]
            if {$triangle > 0} {
                set probability [expr {$probability + $weight * $triangle}]
            }
        }
        set probability [expr {$probability / $total}]
        if {$probability > 1e-12} {
            lappend distribution [list $count $probability]
        }
    }
    return $distribution
}

# distribution of the difference of two independent counts
proc meas::difference_distribution {first second} {
    set sums {}
    foreach pairN $first {
        lassign $pairN countN probabilityN
        foreach pairP $second {
            lassign $pairP countP probabilityP
            set difference [expr {$countN - $countP}]
            set probability [expr {$probabilityN * $probabilityP}]
            if {[dict exists $sums $difference]} {
                set probability [expr {$probability + [dict get $sums $difference]}]
            }
            dict set sums $difference $probability
        }
    }
    return [lmap difference [lsort -integer [dict keys $sums]] {
        list $difference [dict get $sums $difference]
    }]
}

# Mean error that the rounding of ctrl's trimmed code leaves at one input,
# in trimmed LSB: the expected round(G (32 raw - S_LO) / 32), halves up,
# less G (32 mean raw - S_LO) / 32, over the raw codes' distribution.
proc meas::rounding_bias {distribution gain sLo} {
    variable trimWindows
    set me meas::rounding_bias
    if {![_finite $gain] || $gain <= 0} {
        error "$me: gain \"$gain\" is not a positive number"
    }
    if {![_integer $sLo]} {
        error "$me: S_LO \"$sLo\" is not an integer"
    }
    if {[llength $distribution] == 0} {
        error "$me: empty distribution"
    }
    set rounded 0.0
    set mean 0.0
    set total 0.0
    foreach pair $distribution {
        lassign $pair raw probability
        set exact [expr {$gain * ($trimWindows * $raw - $sLo) / $trimWindows}]
        set rounded [expr {$rounded + $probability * floor($exact + 0.5)}]
        set mean [expr {$mean + $probability * $raw}]
        set total [expr {$total + $probability}]
    }
    if {abs($total - 1) > 1e-6} {
        error "$me: probabilities add up to $total"
    }
    return [expr {$rounded - $gain * ($trimWindows * $mean - $sLo) / $trimWindows}]
}

# Budget of the trim's error at each trim input, in trimmed LSB. low and
# high each give {meanN sigmaN meanP sigmaP}, the rings' mean counts in a
# window and their noise (counts rms) at 0.40 and 0.80 V.
#   sums       a sum counts each ring over sixteen frames (32 windows) with
#              one truncation, of variance 1/6 for independent phases at its
#              ends, and the noise of 32 windows; G times that over 32
#   measured   G times the error of the mean of sixteen raw codes, whose
#              phases are spread evenly over a period: the noise over
#              sixteen, and each ring's mean off by a sixteenth of a period
#              at most (variance 1/16^2/12)
#   gain       G rounded to nearest, 2^-14 / sqrt(12) times the raw span, at
#              the high input only
#   bias       the rounding of the trimmed code, a fixed error of up to half
#              an LSB that the mean keeps: successive raw codes round with
#              nearly the same error where G is near 1
# Returns a dict of each part with low_sigma, high_sigma, low_bias,
# high_bias and low_budget, high_budget (|bias| + 3 sigma).
proc meas::trim_budget {gain sLo span low high} {
    variable trimFraction
    variable trimWindows
    variable trimCodes
    set me meas::trim_budget
    foreach {what value} [list gain $gain span $span] {
        if {![_finite $value] || $value <= 0} {
            error "$me: $what \"$value\" is not a positive number"
        }
    }
    set result {}
    foreach end {low high} rings [list $low $high] {
        if {[llength $rings] != 4} {
            error "$me: $end input needs meanN sigmaN meanP sigmaP, got \"$rings\""
        }
        lassign $rings meanN sigmaN meanP sigmaP
        set noise [expr {$sigmaN ** 2 + $sigmaP ** 2}]
        set sums [expr {$gain * sqrt(2 / 6.0 / $trimWindows ** 2 + $noise / $trimWindows)}]
        set measured [expr {$gain * sqrt($noise / $trimCodes + 2 / 12.0 / $trimCodes ** 2)}]
        set distribution [difference_distribution \
            [count_distribution $meanN $sigmaN] [count_distribution $meanP $sigmaP]]
        dict set result ${end}_sums $sums
        dict set result ${end}_measured $measured
        dict set result ${end}_bias [rounding_bias $distribution $gain $sLo]
    }
    set gainError [expr {1.0 / (1 << $trimFraction) / sqrt(12.0) * $span}]
    dict set result gain_rounding $gainError
    dict set result low_sigma [expr {hypot([dict get $result low_sums], [dict get $result low_measured])}]
    dict set result high_sigma [expr {sqrt([dict get $result high_sums] ** 2
                                           + [dict get $result high_measured] ** 2 + $gainError ** 2)}]
    foreach end {low high} {
        dict set result ${end}_budget \
            [expr {abs([dict get $result ${end}_bias]) + 3 * [dict get $result ${end}_sigma]}]
    }
    return $result
}
