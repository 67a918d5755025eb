source [file join [file dirname [info script]] .. meas meas.tcl]

set dir $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDDD) / 2.0}]
set stop 3.45e-6
set settled 0.5e-3
set average 50e-9

set edges [meas::read_wrdata [file join $dir wake_edges.txt] 3 $stop]
set slow [meas::read_wrdata [file join $dir wake_slow.txt] 7 $stop]
set time [meas::times $edges]
set slowTime [meas::times $slow]

proc first {edges what} {
    if {[llength $edges] == 0} {
        error "no $what in the run"
    }
    return [lindex $edges 0]
}

proc falling_edges {times values threshold} {
    return [meas::rising_edges $times [lmap v $values {expr {-$v}}] [expr {-$threshold}]]
}

# logic events
set release [first [falling_edges $slowTime [meas::vec $slow 0] $threshold] "PD release"]
set enable [first [meas::rising_edges $slowTime [meas::vec $slow 1] $threshold] "PWR_EN rise"]
set run [first [meas::rising_edges $slowTime [meas::vec $slow 2] $threshold] "RUN rise"]
set ready [first [meas::rising_edges $slowTime [meas::vec $slow 3] $threshold] "READY pulse"]

# opening capture edge, 18 CLK cycles ahead of the edge that raises READY
set clkEdges [meas::rising_edges $time [meas::vec $edges 2] $threshold]
set last [lsearch -sorted -real -bisect $clkEdges $ready]
if {$last < 18} {
    error "READY at $ready s has only $last CLK edges before it"
}
set open [lindex $clkEdges [expr {$last - 18}]]
set close [lindex $clkEdges [expr {$last - 2}]]

# Rails: the 50 ns running mean, which smooths the ring edges, against its
# value over the open window; settled from the last time it was farther off.
# The ring rails count, the buffer rail is printed alone.
proc settle_time {times values from to settled average} {
    set sums {0.0}
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
        lappend sums $sum
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set span [expr {max(1, int(round($average / $step)))}]
    set means {}
    for {set i $span} {$i < [llength $values]} {incr i} {
        lappend means [expr {([lindex $sums $i] - [lindex $sums [expr {$i - $span}]]) / $span}]
    }
    set meanTimes [lrange $times $span end]
    set count 0
    set final 0.0
    foreach t $meanTimes m $means {
        if {$t >= $from && $t <= $to} {
            set final [expr {$final + $m}]
            incr count
        }
    }
    if {$count == 0} {
        error "no rail samples between $from and $to s"
    }
    set final [expr {$final / $count}]
    set when ""
    foreach t $meanTimes m $means {
        if {$t > $to} break
        if {abs($m - $final) > $settled} {
            set when $t
        }
    }
    if {$when eq ""} {
        error "rail within [expr {$settled * 1e3}] mV from the start of the record"
    }
    return $when
}

set rails {}
foreach column {4 5 6} {
    lappend rails [settle_time $slowTime [meas::vec $slow $column] $open $close $settled $average]
}
set railsSettled [tcl::mathfunc::max [lindex $rails 0] [lindex $rails 1]]

# Rings: the edge after which the mean of every ten periods stays within 1 %
# of the mean period over the window. Single periods scatter by about 0.5 %
# with the time step.
proc running_from {edges from to} {
    set inside [meas::edges_within $edges $from $to]
    if {[llength $inside] < 3} {
        error "a ring made [llength $inside] edges in the window"
    }
    set steady [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set span 10
    set when [lindex $edges 0]
    for {set i $span} {$i < [llength $edges]} {incr i} {
        set later [lindex $edges $i]
        if {$later > $to} break
        set mean [expr {($later - [lindex $edges [expr {$i - $span}]]) / $span}]
        if {abs($mean - $steady) > 0.01 * $steady} {
            set when $later
        }
    }
    return $when
}

# mean of the ten periods that end at the first edge of the window, in % off
# the window's mean period
proc opening_error {edges from to} {
    set inside [meas::edges_within $edges $from $to]
    set steady [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set i [lsearch -exact -real $edges [lindex $inside 0]]
    if {$i < 10} {
        error "a ring made only $i edges before the window"
    }
    set mean [expr {([lindex $edges $i] - [lindex $edges [expr {$i - 10}]]) / 10.0}]
    return [expr {100.0 * ($mean - $steady) / $steady}]
}

set ringEdges {}
set starts {}
set openErrors {}
foreach column {0 1} {
    set ring [meas::rising_edges $time [meas::vec $edges $column] $threshold]
    lappend starts [first [meas::edges_within $ring $run $stop] "ring edge after RUN"]
    lappend ringEdges [running_from $ring $open $close]
    lappend openErrors [opening_error $ring $open $close]
}
set running [tcl::mathfunc::max {*}$ringEdges]

# times from PD release
lassign $rails railN railP railB
set figures [list release_ns [expr {$release * 1e9}]]
foreach {name t} [list pwr_en $enable rail_n $railN rail_p $railP rail_b $railB rails $railsSettled \
        run $run ring_n_first [lindex $starts 0] ring_p_first [lindex $starts 1] \
        ring_n_running [lindex $ringEdges 0] ring_p_running [lindex $ringEdges 1] running $running \
        open $open ready $ready] {
    lappend figures ${name}_ns [expr {($t - $release) * 1e9}]
}
lappend figures period_n_open_pct [lindex $openErrors 0] period_p_open_pct [lindex $openErrors 1]
puts -nonewline [meas::format_figures $figures]
