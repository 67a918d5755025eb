source [file join [file dirname [info script]] ring.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23

    # The sine fit takes out what is slower than its record of 1024
    # conversions at 250 kS/s, so the spectra start at one over 4.096 ms.
    variable lowest 244.140625
    variable highest 100meg
    variable pointsPerDecade 20

    # Each replica's drain is held where a starving device spends most of an
    # edge, in saturation but off its rail.
    variable drainVoltage 0.3

    variable deck {Ludix noise at VIN = @VIN@ V, rings held by RUN
.include @HEADER@
.include @CELLS@
.include @NETLIST@
.include @LOAD@
@CORE@

@NETWORK@

* input through the source impedance
vsrc src 0 dc @VIN@ ac 1
rsrc src vin 5k
cline vin 0 1p

* header on, rings stopped, from kit cells
xen pwr_en vddd vddd vss sg13g2_buf_1
xrun run vss vddd vss sg13g2_buf_1

xcore vdda vss vin pwr_en run ckn ckp core
xload ckn ckp vss clock_load

* One foot and one head as replicas, biased from the gate nets through
* noiseless filters, so that only their own drain noise reaches the probes.
rffoot @FEET_GATE@ gfoot_f 1g noisy=0
cffoot gfoot_f vss 1
vgfoot gfoot gfoot_f dc 0 ac 1
xfoot dfoot gfoot vss vss @FOOT@
vfoot dfoot vss @DRAIN@
hfoot ifoot 0 vfoot 1

rfhead @HEADS_GATE@ ghead_f 1g noisy=0
cfhead ghead_f @HEADS_RAIL@ 1
vghead ghead ghead_f dc 0 ac 1
xhead dhead ghead @HEADS_RAIL@ @HEADS_RAIL@ @HEAD@
vhead @HEADS_RAIL@ dhead @DRAIN@
hhead ihead 0 vhead 1

.control
set num_threads=1
set numdgt=12
* klu, which signoff sets for every deck, aborts .noise
option sparse

op
let foot_current = abs(i(vfoot))
let head_current = abs(i(vhead))
echo "noise_foot_current = $&foot_current"
echo "noise_head_current = $&head_current"

noise v(@FEET_GATE@, vss) vsrc dec @POINTS@ @LOWEST@ @HIGHEST@
setplot previous
wrdata @GATE_N@ onoise_spectrum inoise_spectrum
noise v(@HEADS_RAIL@, @HEADS_GATE@) vsrc dec @POINTS@ @LOWEST@ @HIGHEST@
setplot previous
wrdata @GATE_P@ onoise_spectrum inoise_spectrum
noise v(ifoot) vgfoot dec @POINTS@ @LOWEST@ @HIGHEST@
setplot previous
wrdata @DEVICE_N@ onoise_spectrum inoise_spectrum
noise v(ihead) vghead dec @POINTS@ @LOWEST@ @HIGHEST@
setplot previous
wrdata @DEVICE_P@ onoise_spectrum inoise_spectrum
.endc
.end
}
}

# The starving devices of a ring: its MOS instances whose gate is the given
# net and whose drain is not, all of one size. Returns {count parameters}.
proc noise::starving {file net} {
    set found {}
    foreach line [split [ring::read_text [ring::existing $file]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} continue
        lassign $fields name drain gate source body model
        if {![string match sg13_lv_* $model] || $gate ne $net || $drain eq $net} continue
        lappend found [list $model {*}[lrange $fields 6 end]]
    }
    if {[llength $found] == 0} {
        error "$file: no device has its gate on $net"
    }
    if {[llength [lsort -unique $found]] != 1} {
        error "$file: the devices on $net differ in size: [lsort -unique $found]"
    }
    return [list [llength $found] [lindex $found 0]]
}

# inner nets as the drawn core names them, or as the schematic does
proc noise::nets {} {
    if {[regexp -nocase {\.subckt\s+core\M} [ring::read_text [ring::existing [ring::setting SIGNOFF_NETLIST]]]]} {
        return {xcore.xnring_bn xcore.xpring_bp xcore.vddrp}
    }
    return {xcore.xnring.bn xcore.xpring.bp xcore.vddrp}
}

# noise density (unit/rtHz) and the input-referred one of a wrdata file
proc noise::spectrum {path} {
    set data [meas::read_wrdata $path 2]
    if {[dict get $data rows] < 2} {
        error "$path: [dict get $data rows] frequency points"
    }
    return [list [meas::times $data] [meas::vec $data 0] [meas::vec $data 1]]
}

proc noise::log_value {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" [ring::read_text $log] -> value]
            || ![meas::_finite $value] || $value <= 0} {
        error "$log: no positive $name in this run"
    }
    return $value
}

proc noise::check {name value} {
    if {![meas::_finite $value] || $value <= 0} {
        error "noise::jitter: $name is \"$value\", not a positive number"
    }
    return $value
}

# Frequency noise of both rings over one count window at VIN = 0.60 V, and
# the per-cycle period jitter of a white-FM ring with that same window error.
# cubicN and cubicP are each ring's {f0 k ...} about 0.60 V (Hz, Hz/V).
# Three parts, taken as independent:
#   gate    the gate net's noise density, over the net's own gain from VIN,
#           times the ring's gain k
#   device  one starving device's drain current noise over its current,
#           times f, since f follows the starving current (for white noise
#           each of the five devices carries its share of the period, so one
#           device stands for all; for flicker noise this over-states by up
#           to the stage count)
#   thermal kT/C at each of the 2N edges of a period, with the node's charge
#           C dV = I / (N f) to the trip point dV = VDD/2, so that
#           sigma_T^2 = 2 N kT C / I^2 = 2 kT / (f dV I)
proc noise::jitter {cubicN cubicP {vin 0.60}} {
    variable deck
    variable boltzmann
    variable lowest
    variable highest
    variable pointsPerDecade
    variable drainVoltage

    ring::check_setup
    set dir [ring::setting SIGNOFF_DIR]
    set window $ring::codeWindow
    set kt [expr {$boltzmann * ([ring::setting SIGNOFF_TEMP] + 273.15)}]
    set trip [expr {[ring::setting SIGNOFF_VDD] / 2.0}]

    lassign [nets] feetGate headsGate headsRail
    lassign [starving ip/nring.sp bn] stagesN foot
    lassign [starving ip/pring.sp bp] stagesP head

    # deck
    set kit [file join [ring::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set files {}
    foreach part {gate_n gate_p device_n device_p} {
        dict set files $part [ring::bare [file join $dir noise_$part.txt]]
        file delete [dict get $files $part]
    }
    set text [string map [list \
        @VIN@ [format %.6f $vin] \
        @HEADER@ [ring::existing [ring::setting SIGNOFF_HEADER]] \
        @CELLS@ [ring::existing $kit] \
        @NETLIST@ [ring::existing [ring::setting SIGNOFF_NETLIST]] \
        @CORE@ [ring::core_include] \
        @NETWORK@ $ring::network \
        @LOAD@ [ring::existing $ring::clockLoad] \
        @FEET_GATE@ $feetGate \
        @HEADS_GATE@ $headsGate \
        @HEADS_RAIL@ $headsRail \
        @FOOT@ $foot \
        @HEAD@ $head \
        @DRAIN@ $drainVoltage \
        @POINTS@ $pointsPerDecade \
        @LOWEST@ $lowest \
        @HIGHEST@ $highest \
        @GATE_N@ [dict get $files gate_n] \
        @GATE_P@ [dict get $files gate_p] \
        @DEVICE_N@ [dict get $files device_n] \
        @DEVICE_P@ [dict get $files device_p]] $deck]
    set path [file join $dir noise.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f

    # one ngspice run
    set log [file join $dir noise.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "noise: ngspice failed: $message (see $log)"
    }
    ring::check_log $log
    set current(n) [log_value $log noise_foot_current]
    set current(p) [log_value $log noise_head_current]

    set result {}
    foreach ring {n p} cubic [list $cubicN $cubicP] stages [list $stagesN $stagesP] {
        lassign $cubic f0 k
        check "f0 of ring $ring" $f0
        if {![meas::_finite $k] || $k == 0} {
            error "noise::jitter: gain of ring $ring is \"$k\""
        }

        # gate net, as frequency noise through the ring's gain
        lassign [spectrum [dict get $files gate_$ring]] freqs output input
        set netGain [expr {[lindex $output 0] / [lindex $input 0]}]
        set psd [lmap density $output {expr {pow($density * $k / $netGain, 2)}}]
        set gate [expr {sqrt([meas::window_variance $freqs $psd $window])}]

        # starving device, f proportional to I
        lassign [spectrum [dict get $files device_$ring]] freqs output input
        set psd [lmap density $output {expr {pow($density * $f0 / $current($ring), 2)}}]
        set device [expr {sqrt([meas::window_variance $freqs $psd $window])}]
        set gm [expr {[lindex $output end] / [lindex $input end]}]
        set gamma [expr {pow([lindex $output end], 2) / (4 * $kt * $gm)}]

        # stages' own thermal jitter
        set periodJitter [expr {sqrt(2 * $kt / ($f0 * $trip * $current($ring)))}]
        set thermal [meas::window_error $periodJitter $f0 $window]

        set total [expr {sqrt($gate**2 + $device**2 + $thermal**2)}]
        dict set result $ring [check "jitter of ring $ring" [meas::white_fm_jitter $total $f0 $window]]
        dict set result window_${ring}_hz [check "window error of ring $ring" $total]
        dict set result gate_${ring}_hz [check "gate net noise of ring $ring" $gate]
        dict set result device_${ring}_hz [check "device noise of ring $ring" $device]
        dict set result thermal_${ring}_hz [check "thermal noise of ring $ring" $thermal]
        dict set result current_${ring}_a [check "starving current of ring $ring" $current($ring)]
        dict set result gamma_${ring} [check "noise factor of ring $ring" $gamma]
        dict set result net_gain_${ring} [expr {abs($netGain)}]
        dict set result stages_${ring} $stages
    }
    return $result
}

# As a bench of its own, with each ring's gain from three edge-timed points.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set points [ring::frequencies {0.55 0.60 0.65} gain]
    lassign [lindex $points 0] -> lowN lowP
    lassign [lindex $points 1] -> midN midP
    lassign [lindex $points 2] -> highN highP
    set cubicN [list $midN [expr {($highN - $lowN) / 0.1}]]
    set cubicP [list $midP [expr {($highP - $lowP) / 0.1}]]
    set result [noise::jitter $cubicN $cubicP]

    set figures {}
    foreach ring {n p} cubic [list $cubicN $cubicP] {
        lassign $cubic f0 k
        lappend figures \
            f_${ring}_mhz [expr {$f0 / 1e6}] \
            k_${ring}_mhz_per_v [expr {$k / 1e6}] \
            jitter_${ring}_ps [expr {[dict get $result $ring] * 1e12}]
        foreach part {window gate device thermal} {
            lappend figures ${part}_${ring}_khz [expr {[dict get $result ${part}_${ring}_hz] / 1e3}]
        }
        lappend figures \
            current_${ring}_ua [expr {[dict get $result current_${ring}_a] * 1e6}] \
            gamma_${ring} [dict get $result gamma_${ring}] \
            net_gain_${ring} [dict get $result net_gain_${ring}]
    }
    set codeNoise [expr {hypot([dict get $result window_n_hz], [dict get $result window_p_hz]) * $ring::codeWindow}]
    lappend figures code_noise_lsb $codeNoise
    puts -nonewline [meas::format_figures $figures]
}
