# tclsh tests/cases/ideal_rings.tcl BENCH ARG KN KP: runs benches/BENCH.tcl with
# ngspice replaced by ideal rings, fN = 2e8 + KN (vin - 0.6) and
# fP = 2e8 - KP (vin - 0.6), whose edges fall every 1/f from 0.1 ns; a ring
# whose f would be 0 or below has stopped. ARG "-" passes the bench no
# argument, and "pull_m" or "pull_p" (crossing bench) adds 0.3 MHz to fN in
# the runs below or above the crossing. The crossing bench takes its side from
# SIGNOFF_SIDE, as under signoff.
lassign $argv bench arg kn kp
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source benches/model.tcl
if {![info exists env(SIGNOFF_DIR)]} {
    set env(SIGNOFF_DIR) [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ideal-rings-[pid]]
    file mkdir $env(SIGNOFF_DIR)
}
proc ring::check_setup {} {}

# few trim seeds
set model::trimSeeds 3
proc ring::run_deck {name vin stop} {
    set x [expr {$vin - 0.6}]
    set pull 0
    if {[string match pull_* $::arg] && [string match crossing_[string index $::arg end]* $name]} {
        set pull 0.3e6
    }
    set rings {}
    foreach f [list [expr {2e8 + $::kn * $x + $pull}] [expr {2e8 - $::kp * $x}]] {
        set edges {}
        if {$f <= 0} {
            lappend rings $edges
            continue
        }
        for {set t 1e-10} {$t < $stop} {set t [expr {$t + 1.0 / $f}]} {
            lappend edges $t
        }
        lappend rings $edges
    }
    return $rings
}
# The noise estimate needs the core's netlist, so it is fixed here: 1 ps a
# period, whose window error at 200 MHz is 2 kHz.
proc noise::jitter {cubicN cubicP {vin 0.60}} {
    return [dict create n 1e-12 p 1e-12 window_n_hz 2e3 window_p_hz 2e3]
}
# the bench's own first line sources ring.tcl, which would undo the above
set f [open benches/$bench.tcl r]
set text [join [lrange [split [read $f] \n] 1 end] \n]
close $f
set ::argv [expr {$arg eq "-" || [string match pull_* $arg] ? {} : [list $arg]}]
eval $text
