namespace eval meas {
    # trimmed scale: -256 at the low trim input, +256 at the high one
    variable trimScale 256
    variable trimFraction 14

    # windows in a trim sum (sixteen frames of two), and codes measured
    variable trimWindows 32
    variable trimCodes 16

    # the model testbench's phase lattice for sixteen codes (P steps seven
    # sixteenths where N steps one), and the budget's offsets on each axis
    variable trimLatticeStep 7
    variable trimOffsets 8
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

# standard normal distribution function (Abramowitz and Stegun 7.1.26,
# within 1.5e-7)
proc meas::_normal_cdf {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set tail [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
                    + $t * (-1.453152027 + $t * 1.061405429)))) * exp(-$z * $z) / 2}]
    return [expr {$x >= 0 ? 1 - $tail : $tail}]
}

# Counts of one ring in a window that opens the given fraction of a period
# past a rising edge: floor(mean + phase + noise), as {count probability}.
proc meas::phase_counts {mean sigma phase} {
    set me meas::phase_counts
    foreach {what value} [list "mean count" $mean sigma $sigma phase $phase] {
        if {![_finite $value] || $value < 0} {
            error "$me: $what \"$value\" is not a number of at least 0"
        }
    }
    set centre [expr {$mean + $phase}]
    if {$sigma == 0} {
        return [list [list [expr {int(floor($centre))}] 1.0]]
    }
    set distribution {}
    set low [expr {int(floor($centre - 6 * $sigma))}]
    set below [_normal_cdf [expr {($low - $centre) / $sigma}]]
    for {set count $low} {$count <= int(floor($centre + 6 * $sigma))} {incr count} {
        set upto [_normal_cdf [expr {($count + 1 - $centre) / $sigma}]]
        if {$upto - $below > 1e-12} {
            lappend distribution [list $count [expr {$upto - $below}]]
        }
        set below $upto
    }
    return $distribution
}

# ctrl's gain word for sums S_HI - S_LO = span, as its search finds it:
# 32 x 512 / span with trimFraction fractional bits, rounded to nearest
proc meas::gain_word {span} {
    variable trimFraction
    variable trimWindows
    variable trimScale
    if {![_integer $span] || $span <= 0} {
        error "meas::gain_word: span \"$span\" is not a positive integer"
    }
    set target [expr {(1 << $trimFraction) * $trimWindows * 2 * $trimScale}]
    set word [expr {(2 * $target + $span) / (2 * $span)}]
    return [expr {min($word, (2 << $trimFraction) - 1)}]
}

# Mean and variance of round(G (32 raw - S_LO) / 32), halves up, over a
# distribution of raw codes, in ctrl's own integer arithmetic.
proc meas::trimmed_moments {distribution word sLo} {
    variable trimFraction
    variable trimWindows
    set me meas::trimmed_moments
    if {![_integer $word] || $word <= 0} {
        error "$me: gain word \"$word\" is not a positive integer"
    }
    if {![_integer $sLo]} {
        error "$me: S_LO \"$sLo\" is not an integer"
    }
    if {[llength $distribution] == 0} {
        error "$me: empty distribution"
    }
    set shift [expr {$trimFraction + int(round(log($trimWindows) / log(2)))}]
    set mean 0.0
    set square 0.0
    set total 0.0
    foreach pair $distribution {
        lassign $pair raw probability
        set code [expr {($word * ($trimWindows * $raw - $sLo) + (1 << ($shift - 1))) >> $shift}]
        set mean [expr {$mean + $probability * $code}]
        set square [expr {$square + $probability * $code * $code}]
        set total [expr {$total + $probability}]
    }
    if {abs($total - 1) > 1e-6} {
        error "$me: probabilities add up to $total"
    }
    return [list $mean [expr {max(0.0, $square - $mean * $mean)}]]
}

# Gaussian weights on the whole numbers around a mean, summing to 1
proc meas::_integer_weights {mean sigma} {
    set weights {}
    set total 0.0
    for {set value [expr {int(floor($mean - 5 * $sigma - 1))}]} {$value <= $mean + 5 * $sigma + 1} {incr value} {
        set weight [expr {exp(-0.5 * (($value - $mean) / $sigma) ** 2)}]
        lappend weights $value $weight
        set total [expr {$total + $weight}]
    }
    return [lmap {value weight} $weights {list $value [expr {$weight / $total}]}]
}

# Budget of the trim's error at each trim input (the mean of sixteen trimmed
# codes less -256 or +256), in trimmed LSB, from the rings' mean counts and
# noise (counts rms) in a window, {meanN sigmaN meanP sigmaP} at 0.40 V
# (low) and 0.80 V (high). Every part goes through ctrl's integer rounding.
#   sums      S_LO and S_HI each count a ring over 32 windows with one
#             truncation, of variance 1/6 for independent phases at the
#             ends, and the noise of 32 windows; G follows from both
#   measured  the sixteen codes on the testbench's phase lattice: its offset
#             is uniform from seed to seed, and each code carries the noise
#             of its window as the rounding passes it on
# The mean of the error is what the rounding of G and of each trimmed code
# leaves; it is fixed for a corner and reaches half an LSB where G is near
# 1, because successive raw codes then round with nearly the same error.
# Returns a dict with low_ and high_ mean, sums, measured, sigma and budget
# (|mean| + 3 sigma), and gain, the G of the expected sums.
proc meas::trim_budget {low high} {
    variable trimWindows
    variable trimCodes
    variable trimScale
    variable trimLatticeStep
    variable trimOffsets
    set me meas::trim_budget
    foreach end {low high} rings [list $low $high] {
        if {[llength $rings] != 4} {
            error "$me: $end input needs meanN sigmaN meanP sigmaP, got \"$rings\""
        }
        foreach value $rings {
            if {![_finite $value] || $value < 0} {
                error "$me: \"$value\" at the $end input is not a number of at least 0"
            }
        }
        lassign $rings meanN sigmaN meanP sigmaP
        set uniform($end) [difference_distribution \
            [count_distribution $meanN $sigmaN] [count_distribution $meanP $sigmaP]]
        set expected [expr {$trimWindows * ($meanN - $meanP)}]
        set sums($end) [_integer_weights $expected \
            [expr {sqrt(2 / 6.0 + $trimWindows * ($sigmaN ** 2 + $sigmaP ** 2))}]]
        set centre($end) [expr {round($expected)}]
    }
    if {$centre(high) <= $centre(low)} {
        error "$me: the sums do not rise from the low input to the high one"
    }

    # sums, over S_LO and S_HI
    foreach end {low high} {
        set first($end) 0.0
        set second($end) 0.0
    }
    foreach lowPair $sums(low) {
        lassign $lowPair sLo lowWeight
        foreach highPair $sums(high) {
            lassign $highPair sHi highWeight
            set weight [expr {$lowWeight * $highWeight}]
            if {$sHi <= $sLo} {
                error "$me: S_HI $sHi at or below S_LO $sLo"
            }
            set word [gain_word [expr {$sHi - $sLo}]]
            foreach end {low high} target [list 0 [expr {2 * $trimScale}]] {
                set error [expr {[lindex [trimmed_moments $uniform($end) $word $sLo] 0] - $target}]
                set first($end) [expr {$first($end) + $weight * $error}]
                set second($end) [expr {$second($end) + $weight * $error * $error}]
            }
        }
    }

    # measurement, at the expected sums
    set word [gain_word [expr {$centre(high) - $centre(low)}]]
    set result [dict create gain [trim_gain $word]]
    foreach end {low high} rings [list $low $high] {
        lassign $rings meanN sigmaN meanP sigmaP
        set means {}
        set noise 0.0
        for {set i 0} {$i < $trimOffsets} {incr i} {
            for {set j 0} {$j < $trimOffsets} {incr j} {
                # offsets over one cell of the lattice, a sixteenth of a
                # period in N by a whole period in P
                set offsetN [expr {($i + 0.5) / $trimOffsets / $trimCodes}]
                set offsetP [expr {($j + 0.5) / $trimOffsets}]
                set sum 0.0
                for {set k 0} {$k < $trimCodes} {incr k} {
                    set phaseN [expr {fmod($offsetN + double($k) / $trimCodes, 1.0)}]
                    set phaseP [expr {fmod($offsetP + double(($k * $trimLatticeStep) % $trimCodes) / $trimCodes, 1.0)}]
                    lassign [trimmed_moments [difference_distribution \
                        [phase_counts $meanN $sigmaN $phaseN] [phase_counts $meanP $sigmaP $phaseP]] \
                        $word $centre(low)] mean variance
                    set sum [expr {$sum + $mean}]
                    set noise [expr {$noise + $variance}]
                }
                lappend means [expr {$sum / $trimCodes}]
            }
        }
        set average [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
        set spread 0.0
        foreach mean $means {
            set spread [expr {$spread + ($mean - $average) ** 2}]
        }
        set measured [expr {$spread / [llength $means] + $noise / [llength $means] / $trimCodes / $trimCodes}]
        set sumsVariance [expr {max(0.0, $second($end) - $first($end) ** 2)}]
        set sigma [expr {sqrt($sumsVariance + $measured)}]
        dict set result ${end}_mean $first($end)
        dict set result ${end}_sums [expr {sqrt($sumsVariance)}]
        dict set result ${end}_measured [expr {sqrt($measured)}]
        dict set result ${end}_sigma $sigma
        dict set result ${end}_budget [expr {abs($first($end)) + 3 * $sigma}]
    }
    return $result
}
