source [file join [file dirname [info script]] .. meas meas.tcl]

namespace eval ring {
    variable runAt 20e-9
    variable windowStart 250e-9
    variable windowStop 450e-9
    variable longestStop 3e-6
    variable minEdges 5
    variable codeWindow 2e-6

    # The figures need the difference of the rings to 0.1 LSB (0.05 MHz in
    # 2 us). At 0.60 V, tt, on the extracted core, trap at reltol=1e-4 with
    # the default trtol against trtol=1 moved each ring by 0.1 % but their
    # difference by 0.01 MHz, in 55 s against 101 s; reltol=3e-4 moved the
    # difference by 0.24 MHz.
    variable options "method=trap reltol=1e-4"

    # With a largest step of 0.5 ns the faster ring's frequency wandered by
    # up to 0.2 MHz from one 200 ns window to the next. 50 ps holds it, at
    # about the same run time, since the running rings take shorter steps.
    variable maxStep 50p

    variable clockLoad [file join [file dirname [info script]] clock_load.sp]

    # Each ring domain's clock tree draws its current from VDDD and returns it
    # through the common VSS. It moves a ring by under 0.1 %, which matters
    # only against the 0.5 MHz of the crossing runs, so only the transfer
    # bench carries it.
    variable aggressor 0
    variable aggressorLines {xaggn aggn ckn vddd vss sg13g2_buf_8
caggn aggn vss 0.5p
xaggp aggp ckp vddd vss sg13g2_buf_8
caggp aggp vss 0.5p}

    # estimated supply and ground networks of every ring and noise deck
    variable network {* supply and ground networks: bond wires, chip decoupling, grid
vdda vdda_pad 0 {vdd}
lvdda vdda_pad vdda_chip 1n
vdig vddd_pad 0 {vddd}
lvddd vddd_pad vddd_chip 1n
lvss vss_chip 0 1n
cchipa vdda_chip vss_chip 50p
cchipd vddd_chip vss_chip 50p
rvdda vdda_chip vdda 1
rvddd vddd_chip vddd 1
rvss vss_chip vss 1}

    variable deck {Ludix ring point, VIN = @VIN@ V
.include @HEADER@
.include @CELLS@
.include @NETLIST@
.include @LOAD@
@CORE@
.options @OPTIONS@

@NETWORK@

* input through the source impedance
vsrc src 0 @VIN@
rsrc src vin 5k
cline vin 0 1p

* enables from kit cells
xen pwr_en vddd vddd vss sg13g2_buf_1
vrun run_s 0 pwl(0 0 @RUNAT@ 0 {@RUNAT@ + 50p} {vddd})
rrun run_s run_a 100
xrun run run_a vddd vss sg13g2_buf_1

xcore vdda vss vin pwr_en run ckn ckp core

* counter clock loads
xload ckn ckp vss clock_load
@AGGRESSOR@

.save v(ckn) v(ckp)
.control
set num_threads=1
set numdgt=12
tran @STEP@ @STOP@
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

proc ring::read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# kind models checks neither the corner nor the netlist, so the bench does
proc ring::check_setup {} {
    set process [setting SIGNOFF_PROCESS]
    set header [read_text [existing [setting SIGNOFF_HEADER]]]
    if {![regexp -line "^\\.lib\\s+\\S+cornerMOSlv\\.lib\\s+mos_${process}(_mismatch)?\\s*$" $header]} {
        error "header [setting SIGNOFF_HEADER] does not load the $process MOS corner"
    }
    set netlist [read_text [existing [setting SIGNOFF_NETLIST]]]
    set cells [expr {[regexp -nocase {\.subckt\s+core\M} $netlist] ? {core} : {nring pring buf hdr}}]
    foreach cell $cells {
        if {![regexp -nocase "\\.subckt\\s+$cell\\M" $netlist]} {
            error "netlist [setting SIGNOFF_NETLIST] has no subcircuit $cell"
        }
    }
    if {![regexp {sg13_lv_nmos} $netlist] || ![regexp {sg13_lv_pmos} $netlist]} {
        error "netlist [setting SIGNOFF_NETLIST] holds no sg13_lv transistors"
    }
}

# the drawn core comes in the netlist, the schematic core from ip/
proc ring::core_include {} {
    if {[regexp -nocase {\.subckt\s+core\M} [read_text [existing [setting SIGNOFF_NETLIST]]]]} {
        return ""
    }
    return ".include [existing ip/core.sp]"
}

# 0.4 -> 0p40
proc ring::label {vin} {
    return [string map {. p} [format %.2f $vin]]
}

proc ring::write_deck {path vin stop wave} {
    variable deck
    variable network
    variable options
    variable runAt
    variable maxStep
    variable clockLoad
    variable aggressor
    variable aggressorLines
    set kit [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [string map [list \
        @VIN@ [format %.6f $vin] \
        @HEADER@ [existing [setting SIGNOFF_HEADER]] \
        @CELLS@ [existing $kit] \
        @NETLIST@ [existing [setting SIGNOFF_NETLIST]] \
        @CORE@ [core_include] \
        @NETWORK@ $network \
        @OPTIONS@ $options \
        @RUNAT@ $runAt \
        @STEP@ $maxStep \
        @LOAD@ [existing $clockLoad] \
        @AGGRESSOR@ [expr {$aggressor ? $aggressorLines : ""}] \
        @STOP@ $stop \
        @WAVE@ $wave] $deck]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ngspice exits 0 after many failures in batch mode, so the log is read too.
# A singular matrix while ngspice searches the operating point (some mismatch
# draws meet it on an internal noise node of a kit buffer's PSP device, and
# the extracted core on nodes near cut-off) is passed only where gmin stepping
# then completed the point. The kit's OSDI models print on the same stream,
# so a note or warning can follow other text on its line.
proc ring::check_log {log} {
    set searching 1
    set held {}
    foreach line [split [read_text $log] \n] {
        if {[string match "*Dynamic gmin stepping completed*" $line]} {
            set held {}
        } elseif {[string match "*Initial Transient Solution*" $line]} {
            set searching 0
        } elseif {$searching && [regexp {Warning: singular matrix:\s+check node \S+$} $line]} {
            lappend held $line
            continue
        }
        if {!$searching && [llength $held]} {
            break
        }
        if {[regexp -nocase {error|fail|too small|abort|singular|no convergence|no such file|cannot|can't} $line]} {
            error "$log: [string trim $line]"
        }
    }
    if {[llength $held]} {
        error "$log: [string trim [lindex $held 0]], and gmin stepping did not complete the operating point"
    }
}

# one ngspice at a time, since signoff runs the corners and samples side by side
proc ring::run_deck {name vin stop} {
    set dir [setting SIGNOFF_DIR]
    set wave [bare [file join $dir $name.txt]]
    file delete $wave
    write_deck [file join $dir $name.sp] $vin $stop $wave
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        error "$name: ngspice failed: $message (see $log)"
    }
    check_log $log
    set data [meas::read_wrdata $wave 2 $stop]
    set threshold [expr {[setting SIGNOFF_VDD] / 2.0}]
    set times [meas::times $data]
    return [lmap index {0 1} {
        meas::rising_edges $times [meas::vec $data $index] $threshold
    }]
}

# A ring too slow for the window gets a run long enough for minEdges of its
# edges, with a fifth to spare.
proc ring::longer_stop {edges stop} {
    variable runAt
    variable windowStart
    variable minEdges
    variable longestStop
    if {[meas::edge_count $edges $windowStart $stop] >= $minEdges} {
        return $stop
    }
    set rough [meas::edge_freq $edges [expr {$runAt + 50e-9}] $stop 2]
    set longer [expr {$windowStart + 1.2 * $minEdges / $rough}]
    set longer [expr {ceil($longer / 50e-9) * 50e-9}]
    if {$longer > $longestStop} {
        error "ring at [format %.3g [expr {$rough / 1e6}]] MHz needs a run to\
               [format %.3g [expr {$longer * 1e6}]] us"
    }
    return [expr {max($stop, $longer)}]
}

# Edge-timed ring frequencies, one {vin fN fP} (V, Hz, Hz) for each input.
proc ring::frequencies {vins {prefix point}} {
    variable windowStart
    variable windowStop
    variable minEdges

    check_setup
    set points {}
    foreach vin $vins {
        set name ${prefix}_[label $vin]
        set stop $windowStop
        set found [run_deck $name $vin $stop]
        set longer $stop
        foreach ringEdges $found {
            set longer [longer_stop $ringEdges $longer]
        }
        if {$longer > $stop} {
            set stop $longer
            set found [run_deck $name $vin $stop]
        }
        set point [list $vin]
        foreach ringEdges $found {
            lappend point [meas::edge_freq $ringEdges $windowStart $stop $minEdges]
        }
        lappend points $point
    }
    return $points
}

# Runs at the inputs that put a fN - b fP at each target (Hz) on the transfer
# interpolated from points, each timed over two beat periods. Returns one
# {target vin measured} for each target.
proc ring::difference_runs {points targets prefix {weights {1 1}}} {
    variable windowStart
    variable minEdges
    lassign $weights weightN weightP
    set runs {}
    foreach target $targets {
        set vin [meas::difference_input $points $target $weights]
        set stop [expr {$windowStart + 2.0 / abs($target)}]
        set name ${prefix}_[string map {- m + p . p} [format %+.1f [expr {$target / 1e6}]]]
        lassign [run_deck $name $vin $stop] edgesN edgesP
        set measured [expr {$weightN * [meas::edge_freq $edgesN $windowStart $stop $minEdges]
                            - $weightP * [meas::edge_freq $edgesP $windowStart $stop $minEdges]}]
        lappend runs [list $target $vin $measured]
    }
    return $runs
}

# The difference runs as figures LABEL_m2_mhz (the measured weighted
# difference) and LABEL_m2_vin for each target (-2 MHz here), and the worst
# departure from the targets in MHz, as {figures departure}.
proc ring::departures {points targets prefix label {weights {1 1}}} {
    set figures {}
    set departures {}
    foreach run [difference_runs $points $targets $prefix $weights] {
        lassign $run target vin measured
        set name [string map {- m + p . p} [format %+.0f [expr {$target / 1e6}]]]
        lappend departures [expr {($measured - $target) / 1e6}]
        lappend figures ${label}_${name}_mhz [expr {$measured / 1e6}] ${label}_${name}_vin $vin
    }
    lassign [meas::worst $departures] index departure
    return [list $figures [expr {abs($departure)}]]
}
