# three-parameter sine fit of IEEE Std 1241 (sine-fit section)
proc meas::sine_fit {samples fs fin} {
    set me meas::sine_fit
    foreach {what x} [list fs $fs fin $fin] {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "$me: $what must be a finite number, got \"$x\""
        }
    }
    if {$fs <= 0} {
        error "$me: sample rate must be positive, got $fs"
    }
    if {$fin <= 0 || $fin >= $fs / 2.0} {
        error "$me: input frequency $fin Hz outside (0, fs/2 = [expr {$fs/2.0}] Hz)"
    }
    set n [llength $samples]
    if {$n < 4} {
        error "$me: $n samples, need at least 4"
    }

    # normal equations
    set w [expr {2.0 * acos(-1) * $fin / $fs}]
    set Scc 0.0; set Sss 0.0; set Scs 0.0; set Sc 0.0; set Ss 0.0
    set Syc 0.0; set Sys 0.0; set Sy 0.0
    set k 0
    foreach y $samples {
        if {![string is double -strict $y] || $y != $y || abs($y) == Inf} {
            error "$me: sample $k is \"$y\", not a finite number"
        }
        set c [expr {cos($w * $k)}]
        set s [expr {sin($w * $k)}]
        set Scc [expr {$Scc + $c*$c}]
        set Sss [expr {$Sss + $s*$s}]
        set Scs [expr {$Scs + $c*$s}]
        set Sc  [expr {$Sc + $c}]
        set Ss  [expr {$Ss + $s}]
        set Syc [expr {$Syc + $y*$c}]
        set Sys [expr {$Sys + $y*$s}]
        set Sy  [expr {$Sy + $y}]
        incr k
    }
    set M [list [list $Scc $Scs $Sc] [list $Scs $Sss $Ss] [list $Sc $Ss $n]]
    lassign [::math::linearalgebra::solveGauss $M [list $Syc $Sys $Sy]] A B C

    # residual and SNDR
    set e2 0.0
    set k 0
    foreach y $samples {
        set e [expr {$y - ($A * cos($w * $k) + $B * sin($w * $k) + $C)}]
        set e2 [expr {$e2 + $e*$e}]
        incr k
    }
    set ms [expr {$e2 / $n}]
    set ps [expr {($A*$A + $B*$B) / 2.0}]
    if {$ms == 0} {
        set sndr Inf
    } else {
        set sndr [expr {10.0 * log10($ps / $ms)}]
    }
    return [dict create A $A B $B C $C amplitude [expr {sqrt($A*$A + $B*$B)}] \
                resid_rms [expr {sqrt($ms)}] sndr_db $sndr n $n]
}

proc meas::sndr {samples fs fin} {
    return [dict get [sine_fit $samples $fs $fin] sndr_db]
}
