source [file join [file dirname [info script]] .. meas meas.tcl]

namespace eval ring {
    # RUN kicks the pring gate net by some 70 mV, and at the slow corner the
    # ring frequency takes about 450 ns to come within 0.01% of its final
    # value, so the window opens that long after RUN.
    variable runAt 100e-9
    variable windowStart 550e-9
    variable windowStop 850e-9
    variable longestStop 3e-6
    variable minEdges 5
    variable maxJobs 3
    variable codeWindow 2e-6

    # At tt, trap at trtol=1 came within 0.02% of a converged run (gear,
    # trtol=1, chgtol=1e-15, 0.1 ns steps). The default trtol read 0.2% low.
    # A reltol above 1e-4 lets a gate net settle tenths of a millivolt off,
    # and its ring moves by about 0.3% per millivolt.
    variable options "method=trap reltol=1e-4 trtol=1"

    variable deck {Ludix ring point, VIN = @VIN@ V
.include @HEADER@
.include @CELLS@
.include @NETLIST@
.include @CORE@
.options @OPTIONS@

vdda vdda 0 {vdd}
vdig vddd 0 {vddd}

* input through the source impedance
vsrc src 0 @VIN@
rsrc src vin 5k
cline vin 0 1p

* enables from kit cells
xen pwr_en vddd vddd 0 sg13g2_buf_1
vrun run_s 0 pwl(0 0 @RUNAT@ 0 {@RUNAT@ + 50p} {vddd})
rrun run_s run_a 100
xrun run run_a vddd 0 sg13g2_buf_1

xcore vdda 0 vin pwr_en run ckn ckp core

* counter clock loads
xffn qn qnn ckn 0 vddd vddd 0 sg13g2_dfrbp_1
xffp qp qpn ckp 0 vddd vddd 0 sg13g2_dfrbp_1
cckn ckn 0 40f
cckp ckp 0 40f

.save v(ckn) v(ckp)
.control
set num_threads=1
set numdgt=12
tran 1n @STOP@
wrdata @WAVE@ v(ckn) v(ckp)
.endc
.end
}
}

proc ring::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (run under signoff)"
    }
    return $::env($name)
}

# ngspice takes quotes in a wrdata path literally, so paths go in bare
proc ring::existing {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    return [bare [file normalize $path]]
}

proc ring::bare {path} {
    if {[regexp {\s} $path]} {
        error "a path with white space can't go into an ngspice deck: $path"
    }
    return $path
}

# 0.4 -> 0p40
proc ring::label {vin} {
    return [string map {. p} [format %.2f $vin]]
}

proc ring::write_deck {path vin stop wave} {
    variable deck
    variable options
    variable runAt
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [string map [list \
        @VIN@ [format %.3f $vin] \
        @HEADER@ [existing [setting SIGNOFF_HEADER]] \
        @CELLS@ [existing $kit] \
        @NETLIST@ [existing [setting SIGNOFF_NETLIST]] \
        @CORE@ [existing ip/core.sp] \
        @OPTIONS@ $options \
        @RUNAT@ $runAt \
        @STOP@ $stop \
        @WAVE@ $wave] $deck]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ngspice exits 0 after many failures in batch mode, so the log is read too
proc ring::check_log {log} {
    set f [open $log r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fail|too small|abort|singular|no convergence|no such file|cannot|can't} $line]} {
            error "$log: [string trim $line]"
        }
    }
}

proc ring::finished {channel log name} {
    variable running
    variable failures
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice failed: $message"
    }
    incr running -1
}

# Runs every deck, at most maxJobs at once. Returns only when all are done.
proc ring::run_decks {names} {
    variable maxJobs
    variable running 0
    variable failures {}
    set dir [setting SIGNOFF_DIR]
    set queue $names
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $maxJobs} {
            set queue [lassign $queue name]
            set log [open [file join $dir $name.log] w]
            set channel [open |[list ngspice -b [file join $dir $name.sp] 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ring::finished $channel $log $name]
            incr running
        }
        vwait ring::running
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc ring::edges {name stop} {
    set dir [setting SIGNOFF_DIR]
    check_log [file join $dir $name.log]
    set wave [meas::read_wrdata [file join $dir $name.txt] 2 $stop]
    set threshold [expr {[setting SIGNOFF_VDD] / 2.0}]
    set times [meas::times $wave]
    return [lmap index {0 1} {
        meas::rising_edges $times [meas::vec $wave $index] $threshold
    }]
}

# A ring too slow for the window gets a run long enough for minEdges of its
# edges, with a fifth to spare. Its rough frequency is taken after the kick
# that RUN gives the gate nets.
proc ring::longer_stop {edges stop} {
    variable runAt
    variable windowStart
    variable minEdges
    variable longestStop
    if {[meas::edge_count $edges $windowStart $stop] >= $minEdges} {
        return $stop
    }
    set rough [meas::edge_freq $edges [expr {$runAt + 100e-9}] $stop 2]
    set longer [expr {$windowStart + 1.2 * $minEdges / $rough}]
    set longer [expr {ceil($longer / 50e-9) * 50e-9}]
    if {$longer > $longestStop} {
        error "ring at [format %.3g [expr {$rough / 1e6}]] MHz needs a run to\
               [format %.3g [expr {$longer * 1e6}]] us"
    }
    return [expr {max($stop, $longer)}]
}

proc ring::start_deck {name vin stop} {
    set dir [setting SIGNOFF_DIR]
    set wave [bare [file join $dir $name.txt]]
    write_deck [file join $dir $name.sp] $vin $stop $wave
    file delete $wave
}

# Edge-timed ring frequencies, one {vin fN fP} (V, Hz, Hz) for each input.
proc ring::frequencies {vins} {
    variable windowStart
    variable windowStop
    variable minEdges

    set names [lmap vin $vins {string cat point_ [label $vin]}]
    foreach vin $vins name $names {
        start_deck $name $vin $windowStop
    }
    run_decks $names

    # slow rings once more
    set again {}
    foreach vin $vins name $names {
        set stop $windowStop
        set found [edges $name $stop]
        foreach ringEdges $found {
            set stop [longer_stop $ringEdges $stop]
        }
        dict set stops $name $stop
        if {$stop > $windowStop} {
            start_deck $name $vin $stop
            lappend again $name
        } else {
            dict set edgeLists $name $found
        }
    }
    if {[llength $again]} {
        run_decks $again
        foreach name $again {
            dict set edgeLists $name [edges $name [dict get $stops $name]]
        }
    }

    return [lmap vin $vins name $names {
        set point [list $vin]
        foreach ringEdges [dict get $edgeLists $name] {
            lappend point [meas::edge_freq $ringEdges $windowStart \
                [dict get $stops $name] $minEdges]
        }
        set point
    }]
}
