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

# rounding of the trimmed code
test rounding-1.1 {G = 1 with S_LO at a whole raw code: no bias} -body {
    meas::rounding_bias {{4 0.5} {5 0.5}} 1.0 128
} -match close -result {0 1e-12}

test rounding-1.2 {G = 1, S_LO half a code off: every code rounds half up, +0.5 LSB} -body {
    meas::rounding_bias {{4 0.42} {5 0.46} {6 0.12}} 1.0 144
} -match close -result {0.5 1e-12}

test rounding-1.3 {G = 2 moves every code by whole LSB: no bias} -body {
    meas::rounding_bias {{4 0.3} {5 0.7}} 2.0 144
} -match close -result {0 1e-12}

test rounding-2.1 {probabilities that do not add up to 1 fail} -body {
    meas::rounding_bias {{4 0.3} {5 0.3}} 1.0 128
} -returnCodes error -match glob -result {*add up to 0.6*}

test rounding-2.2 {a fractional S_LO fails} -body {
    meas::rounding_bias {{4 1.0}} 1.0 128.5
} -returnCodes error -match glob -result {*S_LO "128.5"*}

# budget
set quiet {100.25 0 300.5 0}

test budget-1.1 {no noise, G = 1: sums of one truncation a ring over 32 windows, sixteen spread codes} -body {
    set b [meas::trim_budget 1.0 -6416 512 $quiet $quiet]
    list [format %.5f [dict get $b low_sums]] [format %.5f [dict get $b low_measured]] \
        [format %.5f [dict get $b low_sigma]]
} -result [list [format %.5f [expr {sqrt(1 / 3.0) / 32}]] [format %.5f [expr {sqrt(1 / 6.0) / 16}]] \
    [format %.5f [expr {hypot(sqrt(1 / 3.0) / 32, sqrt(1 / 6.0) / 16)}]]]

test budget-1.2 {G = 2 doubles the sums' and the measured parts} -body {
    set b [meas::trim_budget 2.0 -6416 512 $quiet $quiet]
    format %.5f [expr {[dict get $b low_sums] * 16 * sqrt(3.0)}]
} -result 1.00000

test budget-1.3 {noise of the rings adds over 32 windows in a sum and over sixteen codes} -body {
    set b [meas::trim_budget 1.0 -6416 512 {100.25 0.3 300.5 0.4} $quiet]
    list [format %.5f [dict get $b low_sums]] [format %.5f [dict get $b low_measured]]
} -result [list [format %.5f [expr {sqrt(1 / 3.0 / 1024 + 0.25 / 32)}]] \
    [format %.5f [expr {sqrt(0.25 / 16 + 1 / 6.0 / 256)}]]]

test budget-1.4 {G rounding: 2^-14 / sqrt(12) times the span, at the high input only} -body {
    set b [meas::trim_budget 1.0 -6416 16384 $quiet $quiet]
    list [format %.6f [dict get $b gain_rounding]] \
        [format %.5f [expr {sqrt([dict get $b high_sigma] ** 2 - [dict get $b low_sigma] ** 2)}]]
} -result {0.288675 0.28868}

test budget-1.5 {the bias is the trimmed code's rounding at each input, the budget |bias| + 3 sigma} -body {
    # raw -201, -200 and -199 with 3/8, 1/2 and 1/8 against S_LO / 32 of
    # -200.25 round to -1, 0 and 1, a mean of -0.25 where the exact one is 0
    set b [meas::trim_budget 1.0 -6408 512 $quiet $quiet]
    list [format %.4f [dict get $b low_bias]] \
        [format %.4f [expr {[dict get $b low_budget] - 3 * [dict get $b low_sigma]}]]
} -result {-0.2500 0.2500}

test budget-2.1 {a garbled gain fails} -body {
    meas::trim_budget 1.4x -6416 512 $quiet $quiet
} -returnCodes error -match glob -result {*gain*not a positive number*}

test budget-2.2 {a gain of 0 fails} -body {
    meas::trim_budget 0 -6416 512 $quiet $quiet
} -returnCodes error -match glob -result {*gain*not a positive number*}

test budget-2.3 {an input without both rings fails} -body {
    meas::trim_budget 1.0 -6416 512 {100.25 0 300.5} $quiet
} -returnCodes error -match glob -result {*low input needs meanN sigmaN meanP sigmaP*}

cleanupTests
