package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]

proc closeMatch {expected actual} {
    lassign $expected v tol
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($actual - $v) <= $tol}
}
customMatch close closeMatch

proc listClose {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9} { return 0 }
    }
    return 1
}
customMatch listClose listClose

proc conversion {vin code {ovr 0}} {
    dict create vin $vin code $code ovr $ovr
}

# gain word
test gain-1.1 {16384 is G = 1 with 14 fractional bits} -body {
    meas::trim_gain 16384
} -result 1.0

test gain-1.2 {23921 is G = 1.46002, not half or twice it} -body {
    meas::trim_gain 23921
} -match close -result {1.460022 1e-6}

test gain-2.1 {a garbled word fails} -body {
    meas::trim_gain 12x
} -returnCodes error -match glob -result {*not an unsigned 15-bit*}

test gain-2.2 {a word beyond 15 bits fails} -body {
    meas::trim_gain 32768
} -returnCodes error -match glob -result {*not an unsigned 15-bit*}

test gain-2.3 {a negative word fails} -body {
    meas::trim_gain -1
} -returnCodes error -match glob -result {*not an unsigned 15-bit*}

# mean code of each run
test means-1.1 {runs of three and two: the mean of each, with its input} -body {
    meas::code_means [list [conversion 0.4 -256] [conversion 0.4 -255] [conversion 0.4 -258] \
                          [conversion 0.8 256] [conversion 0.8 257]] {3 2}
} -result {{0.4 -256.3333333333333} {0.8 256.5}}

test means-1.2 {one input in two runs gives two means} -body {
    meas::code_means [list [conversion 0.4 -256] [conversion 0.4 -254]] {1 1}
} -result {{0.4 -256.0} {0.4 -254.0}}

test means-2.1 {a run that mixes inputs fails} -body {
    meas::code_means [list [conversion 0.4 -256] [conversion 0.45 -192]] {2}
} -returnCodes error -match glob -result {*mixes inputs*}

test means-2.2 {an over-ranged conversion fails} -body {
    meas::code_means [list [conversion 0.4 -256] [conversion 0.4 -1024 1]] {2}
} -returnCodes error -match glob -result {*over-ranges*}

test means-2.3 {a garbled code fails} -body {
    meas::code_means [list [conversion 0.4 -2x6]] {1}
} -returnCodes error -match glob -result {*not an 11-bit signed number*}

test means-2.4 {runs longer than the conversions fail} -body {
    meas::code_means [list [conversion 0.4 -256]] {2}
} -returnCodes error -match glob -result {*1 conversions for runs of 2*}

test means-2.5 {a conversion without a code fails} -body {
    meas::code_means [list [dict create vin 0.4 ovr 0]] {1}
} -returnCodes error -match glob -result {*has no code*}

test means-2.6 {a run length of 0 fails} -body {
    meas::code_means {} {0}
} -returnCodes error -match glob -result {*at least 1*}

# signed errors at the trim inputs
test errors-1.1 {a mean above -256 and one below +256 read positive and negative} -body {
    meas::trim_errors -255.5 255.75
} -match listClose -result {0.5 -0.25}

test errors-1.2 {the ideal means read no error} -body {
    meas::trim_errors -256 256
} -match listClose -result {0 0}

test errors-2.1 {a garbled mean fails} -body {
    meas::trim_errors -256 2.5.6
} -returnCodes error -match glob -result {*not a number*}

# three sigma
test sigma-1.1 {1 to 5: mean 3, sigma sqrt(2.5) with N - 1, 3 + 3 sigma} -body {
    set s [meas::three_sigma {1 2 3 4 5}]
    list [dict get $s mean] [format %.6f [dict get $s sigma]] [format %.6f [dict get $s three_sigma]]
} -result {3.0 1.581139 7.743416}

test sigma-1.2 {a negative mean counts by its size} -body {
    format %.6f [dict get [meas::three_sigma {-1 -2 -3 -4 -5}] three_sigma]
} -result 7.743416

test sigma-2.1 {one value fails} -body {
    meas::three_sigma {0.5}
} -returnCodes error -match glob -result {*need at least 2*}

test sigma-2.2 {a garbled value fails} -body {
    meas::three_sigma {0.1 x}
} -returnCodes error -match glob -result {*not a number*}

# count distributions
proc probabilities {distribution} {
    join [lmap pair $distribution {format "%d:%.4f" {*}$pair}]
}

test counts-1.1 {a uniform phase alone: 10 or 11 counts for a mean of 10.3, weighted 0.7 and 0.3} -body {
    probabilities [meas::count_distribution 10.3 0]
} -result {10:0.7000 11:0.3000}

test counts-1.2 {a whole mean count is always that count} -body {
    probabilities [meas::count_distribution 12 0]
} -result {12:1.0000}

test counts-1.3 {noise spreads the counts and keeps their mean} -body {
    set d [meas::count_distribution 10.3 0.5]
    set mean 0.0
    set total 0.0
    foreach pair $d {
        lassign $pair count probability
        set mean [expr {$mean + $count * $probability}]
        set total [expr {$total + $probability}]
    }
    list [expr {[llength $d] >= 5}] [format %.6f $total] [format %.4f $mean]
} -result {1 1.000000 10.3000}

test counts-2.1 {a garbled mean fails} -body {
    meas::count_distribution 1x 0
} -returnCodes error -match glob -result {*mean count "1x"*}

test counts-2.2 {a negative sigma fails} -body {
    meas::count_distribution 10 -0.1
} -returnCodes error -match glob -result {*sigma "-0.1"*}

test difference-1.1 {10.3 less 5.6 counts: 4, 5 and 6 raw} -body {
    probabilities [meas::difference_distribution [meas::count_distribution 10.3 0] \
                       [meas::count_distribution 5.6 0]]
} -result {4:0.4200 5:0.4600 6:0.1200}

# counts at a given phase
test phase-1.1 {no noise: a window opening 0.8 of a period past an edge holds floor(10.3 + 0.8) edges} -body {
    probabilities [meas::phase_counts 10.3 0 0.8]
} -result {11:1.0000}

test phase-1.2 {noise splits the count where the phase lies near a whole count} -body {
    probabilities [meas::phase_counts 10.3 0.1 0.7]
} -result {10:0.5000 11:0.5000}

test phase-1.3 {over sixteen spread phases, the counts are those of a uniform phase} -body {
    set total {}
    for {set k 0} {$k < 16} {incr k} {
        foreach pair [meas::phase_counts 10.25 0 [expr {($k + 0.5) / 16}]] {
            dict incr total [lindex $pair 0]
        }
    }
    list [dict get $total 10] [dict get $total 11]
} -result {12 4}

test phase-2.1 {a garbled phase fails} -body {
    meas::phase_counts 10 0.1 0.x
} -returnCodes error -match glob -result {*phase "0.x"*}

# ctrl's gain word
test word-1.1 {sums 16384 apart: G = 1 exactly} -body {
    meas::gain_word 16384
} -result 16384

test word-1.2 {a span of 3 x 16384 rounds 16384 / 3 = 5461.33 down} -body {
    meas::gain_word [expr {3 * 16384}]
} -result 5461

test word-1.3 {a span of 24000 rounds 11184.81 up} -body {
    meas::gain_word 24000
} -result 11185

test word-1.4 {a span too small for G below 2 holds the largest word} -body {
    meas::gain_word 4000
} -result 32767

test word-2.1 {a span of 0 fails} -body {
    meas::gain_word 0
} -returnCodes error -match glob -result {*not a positive integer*}

# trimmed codes
test moments-1.1 {G = 1 with S_LO at a whole raw code: the codes' own mean and variance} -body {
    lassign [meas::trimmed_moments {{4 0.5} {5 0.5}} 16384 128] mean variance
    list [format %.4f $mean] [format %.4f $variance]
} -result {0.5000 0.2500}

test moments-1.2 {G = 1 with S_LO half a code off: every code rounds half up} -body {
    lindex [meas::trimmed_moments {{4 0.42} {5 0.46} {6 0.12}} 16384 144] 0
} -match close -result {0.7 1e-12}

test moments-1.3 {G = 0.5 maps raw 4, 5 and 6 against S_LO / 32 = 4 onto 0, 1 (0.5 up) and 1} -body {
    lindex [meas::trimmed_moments {{4 0.25} {5 0.5} {6 0.25}} 8192 128] 0
} -match close -result {0.75 1e-12}

test moments-1.4 {a negative code rounds as ctrl does, halves up} -body {
    lindex [meas::trimmed_moments {{-3 1.0}} 8192 0] 0
} -match close -result {-1 1e-12}

test moments-2.1 {probabilities that do not add up to 1 fail} -body {
    meas::trimmed_moments {{4 0.3} {5 0.3}} 16384 128
} -returnCodes error -match glob -result {*add up to 0.6*}

test moments-2.2 {a fractional S_LO fails} -body {
    meas::trimmed_moments {{4 1.0}} 16384 128.5
} -returnCodes error -match glob -result {*S_LO "128.5"*}

# budget: rings of 100 and 300 counts at 0.40 V and of 300 and 100 at
# 0.80 V make a raw span of 400 and G = 512 / 400
test budget-1.1 {whole counts, no noise: a sum a count or two off moves no trimmed code} -body {
    set b [meas::trim_budget {100 0 300 0} {300 0 100 0}]
    list [format %.4f [dict get $b gain]] [format %.4f [dict get $b low_mean]] \
        [format %.4f [dict get $b low_measured]] [format %.4f [dict get $b low_sums]] \
        [format %.4f [dict get $b low_budget]]
} -result {1.2800 0.0000 0.0000 0.0000 0.0000}

test budget-1.2 {G near 1 and raw codes a third of a code above S_LO / 32 keep a mean error} -body {
    # raw -200 at 0.40 V for two thirds of the phases and -199 for one
    # third, so S_LO / 32 is -199.67: G (raw - S_LO / 32) gives -0.33 and
    # 0.67, which round to 0 and 1, a mean of 0.33 where the exact one is 0
    set b [meas::trim_budget {100.3333 0 300 0} {412.3333 0 100 0}]
    list [format %.4f [dict get $b gain]] [format %.2f [dict get $b low_mean]]
} -result {1.0000 0.33}

test budget-1.3 {noise widens the measured part and the whole sigma} -body {
    set quiet [meas::trim_budget {100.3 0 300.6 0} {300.2 0 100.7 0}]
    set noisy [meas::trim_budget {100.3 0.3 300.6 0.3} {300.2 0.3 100.7 0.3}]
    list [expr {[dict get $noisy low_measured] > [dict get $quiet low_measured]}] \
        [expr {[dict get $noisy low_sigma] > [dict get $quiet low_sigma]}]
} -result {1 1}

test budget-2.1 {an input without both rings fails} -body {
    meas::trim_budget {100 0 300} {300 0 100 0}
} -returnCodes error -match glob -result {*low input needs meanN sigmaN meanP sigmaP*}

test budget-2.2 {a garbled count fails} -body {
    meas::trim_budget {100 0 300 0} {300 0 1x0 0}
} -returnCodes error -match glob -result {*"1x0" at the high input*}

test budget-2.3 {sums that do not rise fail} -body {
    meas::trim_budget {300 0 100 0} {100 0 300 0}
} -returnCodes error -match glob -result {*do not rise*}

cleanupTests
