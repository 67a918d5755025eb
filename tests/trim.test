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

# budget
test budget-1.1 {G = 1, no noise: a sum of sixteen is off by sqrt(1/48) raw LSB} -body {
    set b [meas::trim_budget 1.0 512 0]
    list [format %.5f [dict get $b sum_raw]] [format %.5f [dict get $b trim]] \
        [format %.5f [dict get $b measured]] [format %.5f [dict get $b low_sigma]]
} -result {0.14434 0.14434 0.16137 0.21651}

test budget-1.2 {G = 2 doubles the sums' part, not the rounding} -body {
    set b [meas::trim_budget 2.0 512 0]
    list [format %.5f [dict get $b trim]] [format %.5f [dict get $b measured]]
} -result {0.28868 0.29756}

test budget-1.3 {G rounding: 2^-14 / sqrt(12) times the span, at the high input only} -body {
    set b [meas::trim_budget 1.0 16384 0]
    list [format %.6f [dict get $b gain_rounding]] \
        [format %.5f [expr {sqrt([dict get $b high_sigma] ** 2 - [dict get $b low_sigma] ** 2)}]]
} -result {0.288675 0.28868}

test budget-1.4 {noise adds to each code's variance} -body {
    format %.5f [dict get [meas::trim_budget 1.0 512 1.0] sum_raw]
} -result [format %.5f [expr {sqrt((1 / 3.0 + 1) / 16)}]]

test budget-1.5 {a ring variance of 1/4, its worst, in place of 1/6} -body {
    format %.5f [dict get [meas::trim_budget 1.0 512 0 0.25] sum_raw]
} -result [format %.5f [expr {sqrt(0.5 / 16)}]]

test budget-2.1 {a garbled gain fails} -body {
    meas::trim_budget 1.4x 512 0
} -returnCodes error -match glob -result {*gain*not a positive number*}

test budget-2.2 {a gain of 0 fails} -body {
    meas::trim_budget 0 512 0
} -returnCodes error -match glob -result {*gain*not a positive number*}

cleanupTests
