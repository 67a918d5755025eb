namespace eval meas {
    # trimmed scale: -256 at the low trim input, +256 at the high one
    variable trimScale 256
    variable trimFraction 14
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

# Sigma of the trim's error at each trim input (trimmed LSB), for phases that
# are independent from one conversion to the next:
#   sums       each ring's count in a window is off by r (1 - r) in variance,
#              r the fraction of a period that the window holds, 1/6 for r
#              spread evenly; a raw code carries two rings, and noise adds
#              noise^2 (raw LSB rms per code); a sum of sixteen divides by 16
#   trim       G times the sum's error at that input
#   measured   G times the same error of the sixteen codes that are averaged,
#              and each trimmed code's rounding (1/12) over sixteen
#   gain       G rounded to nearest, 2^-14 / sqrt(12) times the raw span, at
#              the high input only
# Returns a dict with each part and low_sigma, high_sigma.
proc meas::trim_budget {gain span noise {ringVariance ""}} {
    variable trimFraction
    set me meas::trim_budget
    if {$ringVariance eq ""} {
        set ringVariance [expr {1.0 / 6}]
    }
    foreach {what value} [list gain $gain span $span noise $noise "ring variance" $ringVariance] {
        if {![_finite $value] || $value < 0 || ($value == 0 && $what in {gain span})} {
            error "$me: $what \"$value\" is not a positive number"
        }
    }
    set codeVariance [expr {2 * $ringVariance + $noise ** 2}]
    set sum [expr {sqrt($codeVariance / 16.0)}]
    set trim [expr {$gain * $sum}]
    set rounding [expr {sqrt(1 / 12.0 / 16.0)}]
    set measured [expr {hypot($gain * $sum, $rounding)}]
    set step [expr {1.0 / (1 << $trimFraction)}]
    set gainError [expr {$step / sqrt(12.0) * $span}]
    set low [expr {hypot($trim, $measured)}]
    set high [expr {sqrt($trim ** 2 + $measured ** 2 + $gainError ** 2)}]
    return [dict create sum_raw $sum trim $trim measured $measured gain_rounding $gainError \
                low_sigma $low high_sigma $high]
}
