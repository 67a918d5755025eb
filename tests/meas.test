package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]

set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase meas-test-[pid]]
file mkdir $tmp

# tolerance matches, expected is {value tolerance}
proc closeMatch {expected actual} {
    lassign $expected v tol
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($actual - $v) <= $tol}
}
proc relMatch {expected actual} {
    lassign $expected v tol
    if {![string is double -strict $actual]} { return 0 }
    expr {abs($actual - $v) <= $tol * abs($v)}
}
customMatch close closeMatch
customMatch rel relMatch

proc writeText {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    return $path
}
proc readText {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# wrdata row as ngspice prints it
proc wrRow {t vals} {
    set row ""
    foreach v $vals {
        append row [format " %.8e  %.8e " $t $v]
    }
    return [string trimright $row]\ \n
}

# trapezoid with rising 50% crossings at t0 + k T
proc trapezoid {t t0 T duty tr vhi} {
    set tau [expr {fmod($t - $t0 + $tr / 2.0, $T)}]
    if {$tau < 0} { set tau [expr {$tau + $T}] }
    set dT [expr {$duty * $T}]
    if {$tau < $tr} {
        return [expr {$vhi * $tau / $tr}]
    } elseif {$tau < $dT} {
        return $vhi
    } elseif {$tau < $dT + $tr} {
        return [expr {$vhi * (1.0 - ($tau - $dT) / $tr)}]
    }
    return 0.0
}

# 137 MHz square waves, 50 % and 30 % duty
set F137 137e6
set T137 [expr {1.0 / $F137}]
set T0A 1.234e-9
set T0C 1.5e-9
set TEND 100e-9
set sq ""
for {set i 0} {$i <= 10000} {incr i} {
    set t [expr {$i * 10e-12}]
    append sq [wrRow $t [list [trapezoid $t $T0A $T137 0.5 100e-12 1.2] \
                              [trapezoid $t $T0C $T137 0.3 100e-12 1.2]]]
}
set SQ [writeText square137.txt $sq]

# rising crossings inside the record
proc expectedEdges {t0} {
    set e {}
    for {set k 0} {$t0 + $k * $::T137 + 50e-12 <= $::TEND} {incr k} {
        lappend e [expr {$t0 + $k * $::T137}]
    }
    return $e
}
proc maxDiff {a b} {
    if {[llength $a] != [llength $b]} {
        return "lengths differ: [llength $a] vs [llength $b]"
    }
    set m 0.0
    foreach x $a y $b {
        set m [expr {max($m, abs($x - $y))}]
    }
    return $m
}

# discrete orthogonal (Gram) polynomials on k = -4..4, so a residual built
# from P_m passes unchanged through a least squares fit of lower degree
set GRAM {
    0 {1 1 1 1 1 1 1 1 1}
    1 {-4 -3 -2 -1 0 1 2 3 4}
    2 {28 7 -8 -17 -20 -17 -8 7 28}
    3 {-14 7 13 9 0 -9 -13 -7 14}
    4 {14 -21 -11 9 18 9 -11 -21 14}
    5 {-4 11 -4 -9 0 9 4 -11 4}
}
proc gram {m} { dict get $::GRAM $m }
proc vcomb {a u b v} { lmap x $u y $v {expr {$a * $x + $b * $y}} }

# nine points on 0.40..0.80 V from fN(k) and fP(k)
proc points9 {fN fP {vstep 0.05}} {
    set pts {}
    for {set k -4} {$k <= 4} {incr k} {
        lappend pts [list [expr {(600 + round(1000 * $vstep) * $k) / 1000.0}] \
                         [apply $fN $k] [apply $fP $k]]
    }
    return $pts
}
proc points9L {fNs fPs {vstep 0.05}} {
    set pts {}
    set k -4
    foreach fn $fNs fp $fPs {
        lappend pts [list [expr {(600 + round(1000 * $vstep) * $k) / 1000.0}] $fn $fp]
        incr k
    }
    return $pts
}

# test data

test gram-1.1 {Gram table: P_m orthogonal to every k^j, j < m} -body {
    set bad {}
    foreach m {1 2 3 4 5} {
        for {set j 0} {$j < $m} {incr j} {
            set s 0
            foreach k {-4 -3 -2 -1 0 1 2 3 4} p [gram $m] {
                incr s [expr {$p * $k ** $j}]
            }
            if {$s != 0} { lappend bad "P$m.k^$j=$s" }
        }
    }
    set bad
} -result {}

# wrdata reader

test wrdata-1.1 {reads the generated square-wave file} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    list [dict get $w rows] [llength [meas::times $w]] \
        [llength [meas::vec $w 0]] [llength [meas::vec $w 1]] \
        [lindex [meas::times $w] end]
} -result {10001 10001 10001 10001 1.00000000e-07}

test wrdata-1.2 {reads a real ngspice wrdata file (tests/cases/pulse137.txt)} -body {
    set w [meas::read_wrdata [file join $here cases pulse137.txt] 2 60e-9]
    list [dict get $w rows] [lindex [meas::times $w] 1] [lindex [meas::vec $w 1] end]
} -result {370 6.00000000e-12 0.00000000e+00}

test wrdata-1.3 {no end time: any run length accepted} -body {
    dict get [meas::read_wrdata $SQ 2] rows
} -result 10001

test wrdata-1.4 {end time equal to the last time is reached} -body {
    dict get [meas::read_wrdata $SQ 2 1e-7] rows
} -result 10001

test wrdata-1.5 {CRLF line ends are read} -body {
    set p [writeText crlf.txt [string map [list \n \r\n] [wrRow 0 {1 2}][wrRow 1e-9 {3 4}]]]
    meas::vec [meas::read_wrdata $p 2 1e-9] 1
} -result {2.00000000e+00 4.00000000e+00}

test wrdata-2.1 {missing file fails} -body {
    meas::read_wrdata [file join $tmp no-such-file.txt] 2
} -returnCodes error -match glob -result {*no-such-file.txt: no such file}

test wrdata-2.2 {empty file fails} -body {
    meas::read_wrdata [writeText empty.txt ""] 2
} -returnCodes error -match glob -result {*empty.txt: empty file}

test wrdata-2.3 {file of blank lines fails as empty} -body {
    meas::read_wrdata [writeText blank.txt "\n  \n\n"] 2
} -returnCodes error -match glob -result {*blank.txt: empty file}

test wrdata-2.4 {truncated file: cut mid-row (no line end) fails} -body {
    meas::read_wrdata [writeText cut1.txt [string range $sq 0 end-30]] 2
} -returnCodes error -match glob -result {*cut1.txt: line 10001: truncated*}

test wrdata-2.5 {truncated file: last row short of columns fails} -body {
    set last [lindex [split [string trimright $sq \n] \n] end]
    set short [string range $sq 0 end-[string length $last\n]][lrange $last 0 2]\n
    meas::read_wrdata [writeText cut2.txt $short] 2
} -returnCodes error -match glob \
  -result {*cut2.txt: line 10001: has 3 columns, expected 4 (2 vectors) -- truncated last row?}

test wrdata-2.6 {a row with extra columns in the middle fails} -body {
    meas::read_wrdata [writeText extra.txt \
        [wrRow 0 {0 0}][string trimright [wrRow 1e-9 {1 1}]]\ 5\n[wrRow 2e-9 {2 2}]] 2
} -returnCodes error -match glob -result {*extra.txt: line 2: has 5 columns, expected 4*}

test wrdata-2.7 {wrong vector count asked for fails} -body {
    meas::read_wrdata $SQ 1
} -returnCodes error -match glob -result {*: line 1: has 4 columns, expected 2 (1 vectors)*}

test wrdata-2.8 {truncated run: last time short of the expected end fails} -body {
    meas::read_wrdata $SQ 2 100.01e-9
} -returnCodes error -match glob \
  -result {*square137.txt: run ends at 1.00000000e-07 s, short of the expected 100.01e-9 s*}

test wrdata-2.9 {truncated run: whole rows missing at the end fails} -body {
    set rows [split [string trimright $sq \n] \n]
    set p [writeText early.txt [join [lrange $rows 0 7999] \n]\n]
    meas::read_wrdata $p 2 $TEND
} -returnCodes error -match glob -result {*early.txt: run ends at 7.99900000e-08 s, short*}

foreach {n what bad} {
    1 {letters}            abc
    2 {two decimal points} 1.2.3
    3 {bare exponent}      1.5e
    4 {nan}                nan
    5 {comma}              1,5
    6 {doubled sign}       --1.0
} {
    test wrdata-3.$n "garbled value ($what) fails" -body {
        set rows [split $sq \n]
        set r [lindex $rows 500]
        lset rows 500 [lreplace $r 3 3 $bad]
        meas::read_wrdata [writeText garbled$n.txt [join $rows \n]] 2
    } -returnCodes error -match glob -result "*garbled$n.txt: line 501: unparsable number \"$bad\""
}

test wrdata-3.7 {garbled time (first column) fails} -body {
    set rows [split $sq \n]
    lset rows 700 [lreplace [lindex $rows 700] 0 0 6.99.0e-09]
    meas::read_wrdata [writeText garbledt.txt [join $rows \n]] 2
} -returnCodes error -match glob -result {*garbledt.txt: line 701: unparsable number "6.99.0e-09"}

test wrdata-3.8 {garbled repeated time column fails} -body {
    set rows [split $sq \n]
    lset rows 700 [lreplace [lindex $rows 700] 2 2 7.0e-0.9]
    meas::read_wrdata [writeText garbledt2.txt [join $rows \n]] 2
} -returnCodes error -match glob -result {*garbledt2.txt: line 701: unparsable number "7.0e-0.9"}

test wrdata-4.1 {time not increasing (two rows swapped) fails} -body {
    set rows [split $sq \n]
    set a [lindex $rows 300]
    lset rows 300 [lindex $rows 301]
    lset rows 301 $a
    meas::read_wrdata [writeText swapped.txt [join $rows \n]] 2
} -returnCodes error -match glob \
  -result {*swapped.txt: line 302: time not increasing (3.00000000e-09 after 3.01000000e-09)}

test wrdata-4.2 {repeated time (equal times) fails} -body {
    meas::read_wrdata [writeText equal.txt [wrRow 0 {0 0}][wrRow 1e-9 {1 1}][wrRow 1e-9 {2 2}]] 2
} -returnCodes error -match glob -result {*equal.txt: line 3: time not increasing*}

test wrdata-4.3 {time columns that disagree fail} -body {
    set rows [split $sq \n]
    lset rows 20 [lreplace [lindex $rows 20] 2 2 2.10000000e-10]
    meas::read_wrdata [writeText disagree.txt [join $rows \n]] 2
} -returnCodes error -match glob -result {*disagree.txt: line 21: time column 3 (2.10000000e-10) differs from column 1 (2.00000000e-10)}

test wrdata-4.4 {bad vector count argument fails} -body {
    meas::read_wrdata $SQ 0
} -returnCodes error -match glob -result {*positive integer*}

# edges and frequency

test edges-1.1 {rising edge times of the 50% wave: the rising 50% crossings} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    maxDiff [meas::rising_edges [meas::times $w] [meas::vec $w 0] 0.6] [expectedEdges $T0A]
} -match close -result {0 1e-15}

test edges-1.2 {rising edge times of the 30% wave: rising, not falling, crossings} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    maxDiff [meas::rising_edges [meas::times $w] [meas::vec $w 1] 0.6] [expectedEdges $T0C]
} -match close -result {0 1e-15}

test edges-1.3 {first rising edge of the 30% wave is at its known phase} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    lindex [meas::rising_edges [meas::times $w] [meas::vec $w 1] 0.6] 0
} -match close -result {1.5e-9 1e-15}

test edges-1.4 {interpolation: crossing between two samples} -body {
    meas::rising_edges {0 1 2 3} {0 0.2 1.0 1.0} 0.6
} -match close -result {1.5 1e-12}

test edges-1.5 {a sample exactly at the threshold is one edge, not two} -body {
    meas::rising_edges {0 1 2 3 4 5} {0 0.6 1 0.6 0 1} 0.6
} -result {1.0 4.6}

test edges-1.6 {times and values of different lengths fail} -body {
    meas::rising_edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*3 times but 2 values*}

test edges-2.1 {frequency of the 137 MHz 50% wave, whole record} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::rising_freq [meas::times $w] [meas::vec $w 0] 0.6 0 $TEND
} -match rel -result {137e6 1e-6}

test edges-2.2 {frequency of the 137 MHz 30% wave, whole record} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::rising_freq [meas::times $w] [meas::vec $w 1] 0.6 0 $TEND
} -match rel -result {137e6 1e-6}

test edges-2.3 {frequency of the 30% wave in a window [20 ns, 80 ns]} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    set e [meas::rising_edges [meas::times $w] [meas::vec $w 1] 0.6]
    meas::edge_freq $e 20e-9 80e-9
} -match rel -result {137e6 1e-6}

test edges-2.4 {real ngspice file: each within 1e-6 of 137 MHz} -body {
    set w [meas::read_wrdata [file join $here cases pulse137.txt] 2 60e-9]
    set worst 0.0
    foreach i {0 1} {
        set f [meas::rising_freq [meas::times $w] [meas::vec $w $i] 0.6 0 60e-9]
        set worst [expr {max($worst, abs($f / 137e6 - 1))}]
    }
    set worst
} -match close -result {0 1e-6}

test edges-3.1 {edge count in [0, 46 ns]: 7 rising (6 falling) on the 30% wave} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::rising_count [meas::times $w] [meas::vec $w 1] 0.6 0 46e-9
} -result 7

test edges-3.2 {edge count in [0, 46 ns]: 7 rising (6 falling) on the 50% wave} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::edge_count [meas::rising_edges [meas::times $w] [meas::vec $w 0] 0.6] 0 46e-9
} -result 7

test edges-3.3 {edge count: window ends are inclusive} -body {
    meas::edge_count {1 2 3 4 5} 2 4
} -result 3

test edges-4.1 {two edges in the window: fails under the default minimum of 3} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::rising_freq [meas::times $w] [meas::vec $w 0] 0.6 0 9e-9
} -returnCodes error -match glob -result {*2 rising edges in \[0, 9e-9\] s, need at least 3*}

test edges-4.2 {two edges in the window with a minimum of 2: one period} -body {
    set w [meas::read_wrdata $SQ 2 $TEND]
    meas::rising_freq [meas::times $w] [meas::vec $w 0] 0.6 0 9e-9 2
} -match rel -result {137e6 1e-6}

test edges-4.3 {a flat (dead) ring fails} -body {
    meas::rising_freq {0 1 2 3 4} {0.1 0.1 0.1 0.1 0.1} 0.6 0 4
} -returnCodes error -match glob -result {*0 rising edges in*}

test edges-4.4 {higher minimum edge count is enforced} -body {
    meas::edge_freq {1 2 3 4} 0 10 5
} -returnCodes error -match glob -result {*4 rising edges in \[0, 10\] s, need at least 5*}

test edges-4.5 {edge_freq is (n-1)/(t_last - t_first) over the window} -body {
    meas::edge_freq {0.5 1 2 3 4 9} 1 4
} -match close -result {1.0 1e-12}

# transfer figures

# D = x + 0.08 x^3 on nine points in [-1, 1] (finding R3): slope 1.059,
# residual 0.021 at the ends, full scale 2.118, linearity 0.99150 % FS
set LIN08 [expr {100 * 0.021 / 2.118}]
proc d08 {x} { expr {$x + 0.08 * $x ** 3} }

test transfer-1.1 {known answer: D = x + 0.08 x^3, x in [-1, 1], reads 0.9915 % FS} -body {
    # code = 250 D(x) in the 2 us window
    set r [meas::transfer [points9 \
        {k {expr {3e8 + 62.5e6 * [d08 [expr {$k / 4.0}]]}}} \
        {k {expr {3e8 - 62.5e6 * [d08 [expr {$k / 4.0}]]}}} 0.25]]
    dict get $r linearity_pct
} -match rel -result [list $LIN08 1e-9]

test transfer-1.2 {known answer against the hand figure 0.99 % FS} -body {
    set r [meas::transfer [points9 \
        {k {expr {3e8 + 62.5e6 * [d08 [expr {$k / 4.0}]]}}} \
        {k {expr {3e8 - 62.5e6 * [d08 [expr {$k / 4.0}]]}}} 0.25]]
    format %.2f [dict get $r linearity_pct]
} -result 0.99

test transfer-1.3 {same D on the real input range 0.40..0.80 V: same % FS, span, FS} -body {
    set r [meas::transfer [points9 \
        {k {expr {3e8 + 62.5e6 * [d08 [expr {$k / 4.0}]]}}} \
        {k {expr {3e8 - 62.5e6 * [d08 [expr {$k / 4.0}]]}}}]]
    list [expr {abs([dict get $r linearity_pct] / $LIN08 - 1) < 1e-9}] \
         [format %.6f [dict get $r code_span]] \
         [format %.6f [dict get $r fullscale]] \
         [format %.6f [expr {abs([dict get $r linearity_dev])}]]
} -result {1 540.000000 529.500000 5.250000}

test transfer-1.4 {code = (fN - fP) * 2 us by default, -window scales codes} -body {
    set pts [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}]
    set r1 [meas::transfer $pts]
    set r2 [meas::transfer $pts -window 1e-6]
    list [dict get $r1 code] [dict get $r1 code_span] [dict get $r2 code_span] \
         [dict get $r1 window] [format %.6f [dict get $r1 linearity_pct]] [dict get $r1 fmax_mhz]
} -result {{-160.0 -120.0 -80.0 -40.0 0.0 40.0 80.0 120.0 160.0} 320.0 160.0 2e-6 0.000000 240.0}

# mirrored rings of finding R4, with a = 0.1:
#   fN(x) = f0 + g (x + a x^2 + a x^3) and fP(x) = fN(-x)
#   the nine-point least squares line of x^3 is 0.7375 x
#   linearity and quadratic agreement are a (1 - 0.7375) / (2 (1 + 0.7375 a)) = 1.22235 % FS
#   the quadratic residual of each ring is half of that
#   the cubic fits are exact
set AM 0.1
set LINM [expr {100 * $AM * (1 - 0.7375) / (2 * (1 + 0.7375 * $AM))}]
set F0M 1e9
set GM 1e8
proc mirrorN {x} { expr {$::F0M + $::GM * ($x + $::AM * $x**2 + $::AM * $x**3)} }
proc mirrorP {x} { mirrorN [expr {-$x}] }

# x = vin - 0.60 in [-1, 1]
set MIR [points9 {k {mirrorN [expr {$k / 4.0}]}} {k {mirrorP [expr {$k / 4.0}]}} 0.25]
# the same rings on 0.40..0.80 V, in u = x / 0.2
set MIR2 [points9 {k {mirrorN [expr {$k / 4.0}]}} {k {mirrorP [expr {$k / 4.0}]}}]

test transfer-2.1 {mirrored rings: linearity of the difference 1.22 % FS} -body {
    dict get [meas::transfer $MIR] linearity_pct
} -match rel -result [list $LINM 1e-9]

test transfer-2.2 {mirrored rings: quadratic fits disagree with the points by 1.22 % FS} -body {
    dict get [meas::transfer $MIR] quad_agreement_pct
} -match rel -result [list $LINM 1e-9]

test transfer-2.3 {mirrored rings: quadratic agreement equals the linearity, reads 1.22} -body {
    set r [meas::transfer $MIR]
    list [format %.2f [dict get $r quad_agreement_pct]] [format %.2f [dict get $r linearity_pct]]
} -result {1.22 1.22}

test transfer-2.4 {mirrored rings: cubic fits agree exactly (0 % FS)} -body {
    dict get [meas::transfer $MIR] agreement_pct
} -match close -result {0 1e-9}

test transfer-2.5 {mirrored rings: cubic residual of each ring 0 % FS} -body {
    set r [meas::transfer $MIR]
    expr {max([dict get $r cubicN_resid_pct], [dict get $r cubicP_resid_pct])}
} -match close -result {0 1e-9}

test transfer-2.6 {mirrored rings: quadratic residual of each ring is half, 0.611 % FS} -body {
    set r [meas::transfer $MIR]
    list [expr {abs([dict get $r quadN_resid_pct] / ($LINM / 2) - 1) < 1e-9}] \
         [expr {abs([dict get $r quadP_resid_pct] / ($LINM / 2) - 1) < 1e-9}]
} -result {1 1}

test transfer-2.8 {mirrored rings: cubic coefficients within 1e-3 Hz} -body {
    set r [meas::transfer $MIR]
    expr {max([maxDiff [dict get $r cubicN] [list $F0M $GM [expr {$GM*$AM}] [expr {$GM*$AM}]]],
              [maxDiff [dict get $r cubicP] [list $F0M -$GM [expr {$GM*$AM}] [expr {-$GM*$AM}]]])}
} -match close -result {0 1e-3}

test transfer-2.9 {mirrored rings: quadratic coefficients: k = g (1 + 0.7375 a)} -body {
    set r [meas::transfer $MIR]
    expr {max([maxDiff [dict get $r quadN] [list $F0M [expr {$GM*(1+0.7375*$AM)}] [expr {$GM*$AM}]]],
              [maxDiff [dict get $r quadP] [list $F0M [expr {-$GM*(1+0.7375*$AM)}] [expr {$GM*$AM}]]])}
} -match close -result {0 1e-3}

test transfer-2.10 {mirrored rings: code span 2 g (1 + a) * 2 * 2 us = 880, fmax 1120 MHz} -body {
    set r [meas::transfer $MIR]
    list [format %.9f [dict get $r code_span]] [format %.6f [dict get $r fmax_mhz]]
} -result {880.000000000 1120.000000}

test transfer-2.11 {mirrored rings on 0.40..0.80 V: same % FS figures} -body {
    set r [meas::transfer $MIR2]
    list [expr {abs([dict get $r linearity_pct] / $LINM - 1) < 1e-9}] \
         [expr {abs([dict get $r quad_agreement_pct] / $LINM - 1) < 1e-9}] \
         [expr {[dict get $r agreement_pct] < 1e-9}] \
         [expr {abs([dict get $r quadN_resid_pct] / ($LINM / 2) - 1) < 1e-9}]
} -result {1 1 1 1}

test transfer-2.12 {mirrored rings on 0.40..0.80 V: coefficients in x = vin - 0.60} -body {
    # k = g / 0.2, c2 = g a / 0.04, c3 = g a / 0.008
    set r [meas::transfer $MIR2]
    set want [list $F0M [expr {$GM / 0.2}] [expr {$GM * $AM / 0.04}] [expr {$GM * $AM / 0.008}]]
    set m 0.0
    foreach c [dict get $r cubicN] w $want {
        set m [expr {max($m, abs($c / $w - 1))}]
    }
    set m
} -match close -result {0 1e-9}

test transfer-2.13 {-vcenter moves the fit origin (f0 = f at the centre)} -body {
    set r [meas::transfer $MIR2 -vcenter 0.40]
    expr {[lindex [dict get $r cubicN] 0] / [mirrorN -1.0]}
} -match close -result {1 1e-9}

# polarity
test transfer-3.1 {swapped polarity: fN falling with vin fails, naming the ring} -body {
    meas::transfer [points9 {k {expr {2e8 - 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}]
} -returnCodes error -match glob -result {*NMOS-starved ring (fN) does not rise with vin*}

test transfer-3.2 {swapped polarity: fP rising with vin fails, naming the ring} -body {
    meas::transfer [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 + 1e7 * $k}}}]
} -returnCodes error -match glob -result {*PMOS-starved ring (fP) does not fall with vin*}

test transfer-3.3 {rings exchanged (fN and fP swapped) fails} -body {
    meas::transfer [points9 {k {expr {2e8 - 1e7 * $k}}} {k {expr {2e8 + 1e7 * $k}}}]
} -returnCodes error -match glob -result {*ring (f?) does not*(swapped polarity?)}

test transfer-3.4 {a flat ring fails (does not rise)} -body {
    meas::transfer [points9 {k {expr {2e8}}} {k {expr {2e8 - 1e7 * $k}}}]
} -returnCodes error -match glob -result {*NMOS-starved ring (fN) does not rise*}

test transfer-3.5 {vin not ascending fails} -body {
    set pts [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}]
    meas::transfer [lreplace $pts 3 4 [lindex $pts 4] [lindex $pts 3]]
} -returnCodes error -match glob -result {*point 5: vin 0.55 V does not ascend (after 0.6 V)}

test transfer-3.6 {eight points fail (nine expected)} -body {
    meas::transfer [lrange [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}] 0 7]
} -returnCodes error -match glob -result {*8 points, expected 9*}

test transfer-3.7 {a non-numeric frequency fails} -body {
    set pts [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}]
    meas::transfer [lreplace $pts 2 2 {0.5 nan 2e8}]
} -returnCodes error -match glob -result {*point 3: fN is "nan", not a finite number*}

# even and odd parts: the nine-point linearity of (c2N - c2P) x^2 and of
# (c3N - c3P) x^3 alone, with x = vin - 0.60 V over +-0.2 V
#   q x^2 departs from its line by 0.023333 q at the ends
#   c x^3 departs by 0.0021 c, and adds 0.0295 c to the slope
test transfer-4.1 {a quadratic difference of 1e9 Hz/V^2 is an even part of 5.8333 % FS} -body {
    set r [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 1e9 * ($k / 20.0) ** 2}}} \
                                   {k {expr {2e8 - 5e8 * $k / 20.0}}}]]
    list [format %.4f [dict get $r even_pct]] [format %.4f [dict get $r odd_pct]] \
         [format %.4f [dict get $r linearity_pct]]
} -result {5.8333 0.0000 5.8333}

test transfer-4.2 {a cubic difference of 1e10 Hz/V^3 is an odd part of 4.054 % FS} -body {
    set r [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 1e10 * ($k / 20.0) ** 3}}} \
                                   {k {expr {2e8 - 5e8 * $k / 20.0}}}]]
    list [format %.3f [dict get $r odd_pct]] [format %.4f [dict get $r even_pct]] \
         [format %.3f [dict get $r linearity_pct]]
} -result {4.054 0.0000 4.054}

test transfer-4.3 {mirrored cubics (c3P = -c3N) add in the odd part} -body {
    set r [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 5e9 * ($k / 20.0) ** 3}}} \
                                   {k {expr {2e8 - 5e8 * $k / 20.0 - 5e9 * ($k / 20.0) ** 3}}}]]
    format %.3f [dict get $r odd_pct]
} -result 4.054

test transfer-4.4 {equal cubics (c3P = c3N) cancel in the odd part, though each ring bends} -body {
    set r [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 5e9 * ($k / 20.0) ** 3}}} \
                                   {k {expr {2e8 - 5e8 * $k / 20.0 + 5e9 * ($k / 20.0) ** 3}}}]]
    list [expr {[dict get $r odd_pct] < 1e-9}] [expr {[lindex [dict get $r cubicN] 3] > 4.9e9}]
} -result {1 1}

test transfer-4.5 {equal curvatures cancel in the even part, opposite ones add} -body {
    set same [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 1e9 * ($k / 20.0) ** 2}}} \
                                      {k {expr {2e8 - 5e8 * $k / 20.0 + 1e9 * ($k / 20.0) ** 2}}}]]
    set opposite [meas::transfer [points9 {k {expr {2e8 + 5e8 * $k / 20.0 + 1e9 * ($k / 20.0) ** 2}}} \
                                          {k {expr {2e8 - 5e8 * $k / 20.0 - 1e9 * ($k / 20.0) ** 2}}}]]
    list [expr {[dict get $same even_pct] < 1e-9}] [format %.4f [dict get $opposite even_pct]]
} -result {1 11.6667}

test transfer-4.6 {a term against a full scale that is not positive fails} -body {
    meas::term_pct {-0.1 0 0.1} 1e9 2 2e-6 0
} -returnCodes error -match glob -result {*full scale must be a positive number*}

# inputs for a given fN - fP around the crossing
# a cubic difference is interpolated exactly by the four nearest points
proc cubicDiff {v} { expr {1.5e9 * ($v - 0.61) + 2e9 * ($v - 0.6) ** 3} }
set CX [points9 {k {expr {3e8 + [cubicDiff [expr {0.6 + 0.05 * $k}]]}}} {k {expr {3e8}}}]

test difference-1.1 {a linear difference: fN - fP = 1 MHz at exactly 0.61 + 1/1500 V} -body {
    meas::difference_input [points9 {k {expr {2e8 + 7.5e8 * (0.05 * $k - 0.01)}}} \
                                    {k {expr {2e8 - 7.5e8 * (0.05 * $k - 0.01)}}}] 1e6
} -match close -result [list [expr {0.61 + 1.0 / 1500}] 1e-12]

test difference-1.2 {a cubic difference is found exactly, at each target} -body {
    set worst 0.0
    foreach target {-2e6 -1e6 0 1e6 2e6} {
        set v [meas::difference_input $CX $target]
        set worst [expr {max($worst, abs([cubicDiff $v] - $target))}]
    }
    set worst
} -match close -result {0 1e-3}

test difference-1.3 {targets on both sides of the crossing land on their own sides} -body {
    set low [meas::difference_input $CX -2e6]
    set high [meas::difference_input $CX 2e6]
    set zero [meas::difference_input $CX 0]
    list [expr {$low < $zero}] [expr {$zero < $high}] [expr {abs([cubicDiff $zero]) < 1e-3}]
} -result {1 1 1}

test difference-1.4 {a crossing in the last interval is found} -body {
    set pts [points9 {k {expr {2e8 + 1e8 * $k}}} {k {expr {5.5e8}}}]
    meas::difference_input $pts -1e7
} -match close -result {0.77 1e-9}

test difference-1.5 {weights {1 2}: fN = 2 fP + 1 MHz on linear rings} -body {
    # fN = 2e8 + 1e9 x, fP = 2e8 - 1e9 x with x = vin - 0.6: fN - 2 fP = -2e8 + 3e9 x
    set pts [points9 {k {expr {2e8 + 1e9 * 0.05 * $k}}} {k {expr {2e8 - 1e9 * 0.05 * $k}}}]
    meas::difference_input $pts 1e6 {1 2}
} -match close -result [list [expr {0.6 + 2.01e8 / 3e9}] 1e-12]

test difference-1.6 {weights {2 1}: 2 fN = fP on the same rings} -body {
    set pts [points9 {k {expr {2e8 + 1e9 * 0.05 * $k}}} {k {expr {2e8 - 1e9 * 0.05 * $k}}}]
    meas::difference_input $pts 0 {2 1}
} -match close -result [list [expr {0.6 - 2e8 / 3e9}] 1e-12]

test difference-2.4 {a weight that is not positive fails} -body {
    meas::difference_input $CX 0 {1 -2}
} -returnCodes error -match glob -result {*weights must be positive numbers*}

test difference-2.1 {a target beyond the points fails} -body {
    meas::difference_input $CX 1e9
} -returnCodes error -match glob -result {*lies outside the points*}

test difference-2.2 {a difference that does not rise fails} -body {
    meas::difference_input [points9 {k {expr {2e8 - 1e7 * $k}}} {k {expr {2e8}}}] 0
} -returnCodes error -match glob -result {*does not rise with vin*}

test difference-2.3 {too few points fail} -body {
    meas::difference_input [lrange $CX 0 2] 0
} -returnCodes error -match glob -result {*need at least 4*}

# fastest ring at its own end of the range
set FM {{0.40 1.0e8 3.0e8} {0.45 1.2e8 2.8e8} {0.75 2.9e8 1.1e8} {0.80 3.1e8 1.0e8}}

test fmax-1.1 {nring fastest: 310 MHz at 0.80 V} -body {
    meas::ring_fmax $FM
} -match rel -result {3.1e8 1e-12}

test fmax-1.2 {pring fastest: 330 MHz at 0.40 V} -body {
    meas::ring_fmax [lreplace $FM 0 0 {0.40 1.0e8 3.3e8}]
} -match rel -result {3.3e8 1e-12}

test fmax-1.3 {the order of the points does not matter} -body {
    meas::ring_fmax [list [lindex $FM 2] [lindex $FM 0] [lindex $FM 3] [lindex $FM 1]]
} -match rel -result {3.1e8 1e-12}

test fmax-2.1 {nring faster next to its end fails} -body {
    meas::ring_fmax [lreplace $FM 2 2 {0.75 3.2e8 1.1e8}]
} -returnCodes error -match glob -result {*fN at 0.75 V*is not below fN at the top end 0.80 V*}

test fmax-2.2 {pring faster next to its end fails} -body {
    meas::ring_fmax [lreplace $FM 1 1 {0.45 1.2e8 3.05e8}]
} -returnCodes error -match glob -result {*fP at 0.45 V*is not below fP at the bottom end 0.40 V*}

test fmax-2.3 {a lone point or a non-numeric frequency fails} -body {
    list [catch {meas::ring_fmax [lrange $FM 0 0]}] \
         [catch {meas::ring_fmax [lreplace $FM 3 3 {0.80 nan 1e8}]} message] $message
} -match glob -result {1 1 *not a finite number*}

# worst-of picking on code = 50 k (400 codes full scale) plus E r, where r is
# built from Gram polynomials above the fit degree:
#   2 P3 + P4 peaks at +42 on the last point, -2 P3 + P4 on the first
#   P4 + P5 peaks at -32 on the 8th point, P4 - P5 on the 2nd
# the cubic cases use inner points because a cubic residual on nine equal
# steps reaches at most 0.77 of its inner peak at an end point
set RLAST  [vcomb 2 [gram 3] 1 [gram 4]]
set RFIRST [vcomb -2 [gram 3] 1 [gram 4]]
set R8     [vcomb 1 [gram 4] 1 [gram 5]]
set R2     [vcomb 1 [gram 4] -1 [gram 5]]
set WIN 2e-6
set FS 400.0
set E 0.05
set VINS {0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8}

# residual s E r on ring N, ring P or the code
proc worstPoints {r s where} {
    set fNs {}
    set fPs {}
    set k -4
    foreach ri $r {
        set d [expr {$s * $::E * $ri / $::WIN}]
        set fn [expr {2e8 + 12.5e6 * $k}]
        set fp [expr {2e8 - 12.5e6 * $k}]
        switch -- $where {
            N { set fn [expr {$fn + $d}] }
            P { set fp [expr {$fp + $d}] }
            code { set fn [expr {$fn + $d / 2}]; set fp [expr {$fp - $d / 2}] }
        }
        lappend fNs $fn
        lappend fPs $fp
        incr k
    }
    points9L $fNs $fPs
}
# pct, dev and at of a figure
proc figure {r name} {
    list [format %.9f [dict get $r ${name}_pct]] [format %.9f [dict get $r ${name}_dev]] \
         [format %.2f [dict get $r ${name}_at]]
}

test worst-0.1 {test vectors: worst entries as stated} -body {
    lmap r [list $RLAST $RFIRST $R8 $R2] { meas::worst $r }
} -result {{8 42} {0 42} {7 -32} {1 -32}}

# linearity, 2.1 codes (0.525 % FS)
foreach {n r s at dev} {
    1 RLAST   1 0.80  2.1
    2 RLAST  -1 0.80 -2.1
    3 RFIRST  1 0.40  2.1
    4 RFIRST -1 0.40 -2.1
} {
    test worst-1.$n "linearity: worst at $at V, sign $s" -body {
        figure [meas::transfer [worstPoints [set $r] $s code]] linearity
    } -result [list 0.525000000 [format %.9f $dev] $at]
}

# quadratic residual s E r, agreement -(rN - rP)
foreach {n r s ring at dev agree} {
    1 RLAST   1 N 0.80  2.1 -2.1
    2 RLAST  -1 N 0.80 -2.1  2.1
    3 RFIRST  1 N 0.40  2.1 -2.1
    4 RFIRST -1 N 0.40 -2.1  2.1
    5 RLAST   1 P 0.80  2.1  2.1
    6 RFIRST -1 P 0.40 -2.1 -2.1
} {
    test worst-2.$n "quadratic residual of ring $ring: worst at $at V, sign $s" -body {
        figure [meas::transfer [worstPoints [set $r] $s $ring]] quad${ring}_resid
    } -result [list 0.525000000 [format %.9f $dev] $at]
    test worst-3.$n "quadratic agreement, residual on ring $ring: worst at $at V, sign $s" -body {
        figure [meas::transfer [worstPoints [set $r] $s $ring]] quad_agreement
    } -result [list 0.525000000 [format %.9f $agree] $at]
}

# cubic residual and agreement, 1.6 codes (0.4 % FS)
foreach {n r s ring at dev agree} {
    1 R8  1 N 0.75 -1.6  1.6
    2 R8 -1 N 0.75  1.6 -1.6
    3 R2  1 N 0.45 -1.6  1.6
    4 R2 -1 N 0.45  1.6 -1.6
    5 R8  1 P 0.75 -1.6 -1.6
    6 R2 -1 P 0.45  1.6  1.6
} {
    test worst-4.$n "cubic residual of ring $ring: worst at $at V, sign $s" -body {
        figure [meas::transfer [worstPoints [set $r] $s $ring]] cubic${ring}_resid
    } -result [list 0.400000000 [format %.9f $dev] $at]
    test worst-5.$n "cubic agreement, residual on ring $ring: worst at $at V, sign $s" -body {
        figure [meas::transfer [worstPoints [set $r] $s $ring]] agreement
    } -result [list 0.400000000 [format %.9f $agree] $at]
}

test worst-6.1 {the other ring's residual stays 0 when one ring carries it} -body {
    set r [meas::transfer [worstPoints $R8 1 N]]
    list [format %.9f [dict get $r cubicP_resid_pct]] [format %.9f [dict get $r linearity_pct]]
} -result {0.000000000 0.400000000}

test worst-6.2 {meas::worst keeps the sign and takes the first of equal magnitudes} -body {
    list [meas::worst {1 -3 2 3}] [meas::worst {-5}] [meas::worst {0.5 -0.25}]
} -result {{1 -3} {0 -5} {0 0.5}}

# SNDR, 41 periods in 1024 samples at 250 kS/s
set FSMP 250e3
set NS 1024
set FIN [expr {41.0 * $FSMP / $NS}]
proc record {fn} {
    set out {}
    for {set n 0} {$n < $::NS} {incr n} {
        lappend out [apply $fn [expr {2 * acos(-1) * 41 * $n / $::NS}]]
    }
    return $out
}

# cos + 0.08 cos^3 = 1.06 cos + 0.02 cos 3 (HD3 = 1/53)
test sndr-1.1 {unquantised D = x + 0.08 x^3: SNDR = 20 log10(53) = 34.4855 dB} -body {
    meas::sndr [record {th {expr {cos($th) + 0.08 * cos($th)**3}}}] $FSMP $FIN
} -match close -result [list [expr {20 * log10(53)}] 1e-6]

test sndr-1.2 {known answer: quantised to a 600 code span, 34.48 dB} -body {
    # numpy lstsq on the same codes gives 34.47902
    set codes [record {th {expr {round(300 * (cos($th) + 0.08 * cos($th)**3) / 1.08)}}}]
    list [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}] \
         [meas::sndr $codes $FSMP $FIN]
} -match glob -result {600 34.47*}

test sndr-1.3 {known answer within 0.05 dB of 34.479 (about 34.4 dB)} -body {
    meas::sndr [record {th {expr {round(300 * (cos($th) + 0.08 * cos($th)**3) / 1.08)}}}] $FSMP $FIN
} -match close -result {34.479 0.05}

test sndr-1.4 {offset, phase and scale do not change the unquantised answer} -body {
    meas::sndr [record {th {expr {2048 + 277 * (cos($th + 0.7) + 0.08 * cos($th + 0.7)**3)}}}] $FSMP $FIN
} -match close -result [list [expr {20 * log10(53)}] 1e-6]

test sndr-1.5 {a tone at 1 % (-40 dBc) reads 40.000 dB} -body {
    meas::sndr [record {th {expr {sin($th) + 0.01 * cos(97.0 / 41 * $th)}}}] $FSMP $FIN
} -match close -result {40.0 1e-6}

test sndr-1.6 {fit returns the amplitude and offset} -body {
    set d [meas::sine_fit [record {th {expr {5 + 2 * cos($th - 0.3)}}}] $FSMP $FIN]
    list [format %.9f [dict get $d amplitude]] [format %.9f [dict get $d C]] \
         [format %.9f [dict get $d A]] [format %.9f [dict get $d B]]
} -result [list 2.000000000 5.000000000 [format %.9f [expr {2*cos(0.3)}]] [format %.9f [expr {2*sin(0.3)}]]]

test sndr-1.7 {non-coherent record: pure sine at a known 41.37 periods fits exactly} -body {
    set fin [expr {41.37 * $FSMP / $NS}]
    set rec {}
    for {set n 0} {$n < $NS} {incr n} {
        lappend rec [expr {100 + 300 * sin(2 * acos(-1) * 41.37 * $n / $NS + 0.2)}]
    }
    expr {[meas::sndr $rec $FSMP $fin] > 200}
} -result 1

test sndr-2.1 {a wrong frequency (42 instead of 41 periods) reads far lower} -body {
    set codes [record {th {expr {round(300 * (cos($th) + 0.08 * cos($th)**3) / 1.08)}}}]
    expr {[meas::sndr $codes $FSMP [expr {42.0 * $FSMP / $NS}]] < 10}
} -result 1

test sndr-2.2 {input frequency at or above fs/2 fails} -body {
    meas::sndr {1 2 3 4 5} 250e3 125e3
} -returnCodes error -match glob -result {*outside (0, fs/2*}

test sndr-2.3 {a non-numeric sample fails} -body {
    meas::sndr {1 2 x 4 5} 250e3 10e3
} -returnCodes error -match glob -result {*sample 2 is "x", not a finite number}

test sndr-2.4 {too short a record fails} -body {
    meas::sndr {1 2 3} 250e3 10e3
} -returnCodes error -match glob -result {*3 samples, need at least 4}

# figure files

test figures-1.1 {figures written as name = value lines} -body {
    set p [file join $tmp fig1.txt]
    meas::write_figures $p {code_span 612.3 linearity_pct 0.991501416430594 rings_started 1 sndr_db -3.5e-2}
    readText $p
} -result "code_span = 612.3\nlinearity_pct = 0.9915014164\nrings_started = 1\nsndr_db = -0.035\n"

test figures-1.2 {write replaces, -append appends} -body {
    set p [file join $tmp fig2.txt]
    meas::write_figures $p {a 1}
    meas::write_figures $p {b 2}
    meas::write_figures $p {c 3.5} -append
    list [readText $p] [glob -nocomplain -directory $tmp fig2.txt.tmp*]
} -result [list "b = 2\nc = 3.5\n" {}]

test figures-1.3 {figures from a transfer dict} -body {
    set r [meas::transfer $MIR2]
    meas::format_figures [list code_span [dict get $r code_span] \
                              linearity_pct [dict get $r linearity_pct]]
} -result "code_span = 880\nlinearity_pct = 1.222351572\n"

foreach {n figs msg} {
    1 {a NaN}        {*figure "a" is "NaN", not a finite number}
    2 {a Inf}        {*figure "a" is "Inf", not a finite number}
    3 {a {}}         {*figure "a" is "", not a finite number}
    4 {a 12abc}      {*figure "a" is "12abc", not a finite number}
    5 {{a b} 1}      {*bad figure name "a b"}
    6 {a=b 1}        {*bad figure name "a=b"}
    7 {a 1 a 2}      {*figure "a" given twice}
    8 {a 1 b}        {*odd list}
} {
    test figures-2.$n "bad figures fail: $figs" -body {
        meas::write_figures [file join $tmp bad$n.txt] $figs
    } -returnCodes error -match glob -result $msg
}

test figures-2.9 {a failed write leaves no file} -body {
    catch {meas::write_figures [file join $tmp bad9.txt] {a 1 b NaN}}
    file exists [file join $tmp bad9.txt]
} -result 0

test figures-1.4 {figures read back as written, other lines skipped} -body {
    set text "Doing analysis\n[meas::format_figures {code_span 543 gain -1.5e-3 b.c 2}]note = text\n"
    catch {meas::parse_figures $text} result
    set text "Doing analysis\n[meas::format_figures {code_span 543 gain -1.5e-3 b.c 2}]"
    list $result [meas::parse_figures $text]
} -result {{meas::parse_figures: note is "text", not a finite number} {code_span 543 gain -0.0015 b.c 2}}

foreach {n text msg} {
    10 "a = 1\na = 2\n"  {meas::parse_figures: a given twice}
    11 "a = nan\n"        {meas::parse_figures: a is "nan", not a finite number}
    12 "a = 1 2\n"        {meas::parse_figures: a is "1 2", not a finite number}
} {
    test figures-2.$n "bad figures read back fail: $text" -body {
        meas::parse_figures $text
    } -returnCodes error -result $msg
}

# model agreement: a linear transfer of 320 codes full scale, the model's
# difference frequency off by given codes at given points

proc modelOff {offsets} {
    set pts [points9 {k {expr {2e8 + 1e7 * $k}}} {k {expr {2e8 - 1e7 * $k}}}]
    set differences {}
    set k 0
    foreach point $pts {
        lassign $point vin fn fp
        set off [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0.0}]
        lappend differences [list $vin [expr {$fn - $fp + $off / 2e-6}]]
        incr k
    }
    list [meas::transfer $pts] $differences
}

test agreement-1.1 {known answer: 3.2 codes off at 0.45 V is 1 % FS there} -body {
    lassign [modelOff {1 3.2}] r d
    lassign [meas::model_agreement $r $d] pct at
    list [format %.6f $pct] $at
} -result {1.000000 0.45}

test agreement-1.2 {the worst of two, larger second} -body {
    lassign [modelOff {1 3.2 7 -4.8}] r d
    lassign [meas::model_agreement $r $d] pct at
    list [format %.6f $pct] $at
} -result {1.500000 0.75}

test agreement-1.3 {the worst of two, larger first} -body {
    lassign [modelOff {1 -4.8 7 3.2}] r d
    lassign [meas::model_agreement $r $d] pct at
    list [format %.6f $pct] $at
} -result {1.500000 0.45}

test agreement-2.1 {a model point missing fails} -body {
    lassign [modelOff {}] r d
    meas::model_agreement $r [lrange $d 0 end-1]
} -returnCodes error -match glob -result {*8 model points, expected 9*}

test agreement-2.2 {a garbled model value fails} -body {
    lassign [modelOff {}] r d
    lset d 3 1 nan
    meas::model_agreement $r $d
} -returnCodes error -match glob -result {*not a finite number*}

test agreement-2.3 {a model point at another input fails} -body {
    lassign [modelOff {}] r d
    lset d 3 0 0.56
    meas::model_agreement $r $d
} -returnCodes error -match glob -result {*model point at 0.56 V, transfer point at 0.55 V*}

# speed

test speed-1.1 {a 200 000 row, 2 vector file reads in under 5 s} -body {
    set rows ""
    for {set i 0} {$i < 200000} {incr i} {
        set t [expr {$i * 1e-11}]
        append rows [format " %.8e  %.8e  %.8e  %.8e \n" $t [expr {sin($i * 0.01)}] $t 0.5]
    }
    set p [writeText big.txt $rows]
    unset rows
    set us [lindex [time {set w [meas::read_wrdata $p 2 1.99999e-6]}] 0]
    file delete $p
    list [dict get $w rows] [expr {$us < 5e6 ? "fast" : "slow: $us us"}]
} -result {200000 fast}

file delete -force $tmp
cleanupTests
