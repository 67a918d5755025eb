source [file join [file dirname [info script]] .. meas meas.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set threshold [expr {$env(SIGNOFF_VDDD) / 2.0}]
set period 125e-9
set window 2e-6
set stop 11.6e-6

set edges [meas::read_wrdata [file join $dir edges.txt] 3 $stop]
set slow [meas::read_wrdata [file join $dir slow.txt] 14 $stop]
set time [meas::times $edges]
set ckn [meas::vec $edges 0]
set ckp [meas::vec $edges 1]
set slowTime [meas::times $slow]

set ckEdgesN [meas::rising_edges $time $ckn $threshold]
set ckEdgesP [meas::rising_edges $time $ckp $threshold]
set clkEdges [meas::rising_edges $time [meas::vec $edges 2] $threshold]
set readyEdges [meas::rising_edges $slowTime [meas::vec $slow 0] $threshold]
if {[llength $readyEdges] != 3} {
    error "expected three READY pulses, found [llength $readyEdges]"
}

# code bits sampled in the middle of each READY pulse
proc code_at {slow t threshold} {
    set times [meas::times $slow]
    set index [lsearch -sorted -real -bisect $times $t]
    set code 0
    for {set bit 0} {$bit < 11} {incr bit} {
        set level [lindex [meas::vec $slow [expr {13 - $bit}]] $index]
        if {$level > $threshold} {
            incr code [expr {$bit == 10 ? -1024 : 1 << $bit}]
        }
    }
    return $code
}

# capture edges 18 and 2 cycles ahead of the one that raises READY
set codes {}
set countError 0
set windows {}
foreach ready $readyEdges {
    set last [lsearch -sorted -real -bisect $clkEdges $ready]
    set open [lindex $clkEdges [expr {$last - 18}]]
    set close [lindex $clkEdges [expr {$last - 2}]]
    lappend windows [list $open $close]
    set code [code_at $slow [expr {$ready + $period / 2}] $threshold]
    lappend codes $code
    set counted [expr {[llength [meas::edges_within $ckEdgesN [expr {$open + 1e-15}] $close]] \
        - [llength [meas::edges_within $ckEdgesP [expr {$open + 1e-15}] $close]]}]
    set countError [expr {max($countError, abs($code - $counted))}]
}

# conversion period
set worstPeriod [expr {([lindex $readyEdges 1] - [lindex $readyEdges 0]) * 1e6}]
foreach earlier [lrange $readyEdges 0 end-1] later [lrange $readyEdges 1 end] {
    set interval [expr {($later - $earlier) * 1e6}]
    if {abs($interval - 4) >= abs($worstPeriod - 4)} {
        set worstPeriod $interval
    }
}

# steady edge timing at 0.60 V in the first gap
lassign [lindex $windows 0] wakeOpen wakeClose
set steadyFrom [expr {$wakeClose + 50e-9}]
set steadyTo 4.35e-6
set fn [meas::edge_freq $ckEdgesN $steadyFrom $steadyTo 20]
set fp [meas::edge_freq $ckEdgesP $steadyFrom $steadyTo 20]
set steadyCode [expr {($fn - $fp) * $window}]
set wakeError [expr {abs([lindex $codes 0] - $steadyCode)}]

# both rings at full swing before the first window opens
set runTime [lindex [meas::rising_edges $slowTime [meas::vec $slow 1] $threshold] 0]
set started 1
foreach wave [list $ckn $ckp] ringEdges [list $ckEdgesN $ckEdgesP] {
    if {[llength [meas::edges_within $ringEdges $runTime $wakeOpen]] < 2} {
        set started 0
    }
    set low $vdd
    set high 0
    foreach t $time v $wave {
        if {$t < $runTime} continue
        if {$t > $wakeOpen} break
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    if {$high < 0.9 * $vdd || $low > 0.1 * $vdd} {
        set started 0
    }
}

# the deck measures levels over fixed windows, so they must be where READY says
set expectedOpen {1.125e-6 5.125e-6 9.125e-6}
foreach window $windows expected $expectedOpen {
    if {abs([lindex $window 0] - $expected) > 1e-9} {
        error "window opens at [lindex $window 0] s, the deck measures levels from $expected s"
    }
}

# levels that the deck measured, printed after the codes
set f [open [file join $dir levels.txt] r]
set levels {}
foreach line [split [string trim [read $f]] \n] {
    if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        error "levels.txt: unreadable line \"$line\""
    }
    lappend levels $name $value
}
close $f
if {[llength $levels] != 2 * 23} {
    error "levels.txt: [expr {[llength $levels] / 2}] levels, expected 23"
}

puts [meas::format_figures [concat [list \
    code_span [expr {[lindex $codes 2] - [lindex $codes 1]}] \
    code_wake [lindex $codes 0] \
    code_0p40 [lindex $codes 1] \
    code_0p80 [lindex $codes 2] \
    steady_code $steadyCode \
    wake_error_lsb $wakeError \
    rings_started $started \
    count_error $countError \
    ready_period_us $worstPeriod \
    fn_0p60_mhz [expr {$fn / 1e6}] \
    fp_0p60_mhz [expr {$fp / 1e6}]] $levels]]
