source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] noise.tcl]

# ctrl around the real-number model in Icarus, built from a transfer's cubics
namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sineCycles 41
    variable sineConversions 1024
    variable rate 250e3

    # codes summed at each trim input, and seeds for the trim's spread
    variable trimCodes 16
    variable trimSeeds 32
}

proc model::build {} {
    variable root
    set vvp [file join [ring::setting SIGNOFF_DIR] convert_tb.vvp]
    set sources [lmap name {model/convert_tb.sv model/ludix_model.sv rtl/ctrl.sv} {
        ring::existing [file join $root $name]
    }]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $vvp
}

# the testbench's log, or an error with its last message
proc model::execute {vvp cubicN cubicP name arguments} {
    lassign $cubicN f0n kn c2n c3n
    lassign $cubicP f0p kp c2p c3p
    set log [file join [ring::setting SIGNOFF_DIR] $name.log]
    set status [catch {exec vvp -n $vvp +f0n=$f0n +kn=$kn +c2n=$c2n +c3n=$c3n \
        +f0p=$f0p +kp=$kp +c2p=$c2p +c3p=$c3p {*}$arguments > $log 2>@1} message]
    set text [ring::read_text $log]
    if {$status} {
        set last [lindex [regexp -all -inline -line {convert_tb: .*$} $text] end]
        error "model: $name failed: [expr {$last ne "" ? $last : $message}] (see $log)"
    }
    return $text
}

# The testbench's lines, each read whole: a dict of conversions (one dict
# each, vin code ovr, with fn fp where model lines follow), the count that
# the summary reports, the mode, and trim (gain s_lo trimmed error, or empty).
proc model::parse {text} {
    set me model::parse
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set conversions {}
    set trim {}
    set summary {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$summary ne "" && ![regexp {\$finish called at} $line]} {
            error "$me: \"$line\" after the summary"
        }
        if {[regexp "^code (\\d+) ($number) (-?\\d+) (\[01\])\$" $line -> index vin code ovr]} {
            if {$index != [llength $conversions]} {
                error "$me: conversion $index where [llength $conversions] was due"
            }
            lappend conversions [dict create vin $vin code $code ovr $ovr]
        } elseif {[regexp "^model (\\d+) ($number) (\\d+) (\\d+) ($number) ($number) ($number)\$" \
                       $line -> index vin countN countP fn fp difference]} {
            if {$index != [llength $conversions] - 1 || [dict exists [lindex $conversions end] fn]} {
                error "$me: model line $index does not follow its code line"
            }
            set last [lindex $conversions end]
            if {$vin != [dict get $last vin]} {
                error "$me: model line $index at $vin V, its code line at [dict get $last vin] V"
            }
            dict set last fn $fn
            dict set last fp $fp
            lset conversions end $last
        } elseif {[regexp {^trim (\d+) (-?\d+) ([01]) ([01])$} $line -> gain sLo trimmed failed]} {
            if {$trim ne "" || [llength $conversions]} {
                error "$me: a trim line out of place"
            }
            set trim [dict create gain $gain s_lo $sLo trimmed $trimmed error $failed]
        } elseif {[regexp {^convert_tb: (\d+) conversions, mode (\S+)$} $line -> count mode]} {
            set summary [dict create count $count mode $mode]
        } elseif {[regexp {^\S+: \$finish called at \d+ \(1fs\)$} $line]} {
            continue
        } else {
            error "$me: unparsed line \"$line\""
        }
    }
    if {$summary eq ""} {
        error "$me: no summary"
    }
    if {[llength $conversions] != [dict get $summary count]} {
        error "$me: [llength $conversions] conversions read, [dict get $summary count] reported"
    }
    if {([dict get $summary mode] eq "trim") != ($trim ne "")} {
        error "$me: mode [dict get $summary mode] with [expr {$trim eq "" ? "no" : "a"}] trim line"
    }
    return [dict merge $summary [dict create conversions $conversions trim $trim]]
}

# One dict per conversion (vin code ovr, and in points mode fn fp).
proc model::run {vvp cubicN cubicP name arguments} {
    set text [execute $vvp $cubicN $cubicP $name $arguments]
    if {[catch {parse $text} result]} {
        error "model: $name: $result (see [file join [ring::setting SIGNOFF_DIR] $name.log])"
    }
    return [dict get $result conversions]
}

# the model's fN - fP at each input, as {vin difference}
proc model::differences {vvp cubicN cubicP vins} {
    set conversions [run $vvp $cubicN $cubicP model_points \
        [list +mode=points +vins=[join $vins ,]]]
    return [lmap conversion $conversions {
        list [dict get $conversion vin] \
             [expr {[dict get $conversion fn] - [dict get $conversion fp]}]
    }]
}

# codes of a coherent full-scale sine record
proc model::sine {vvp cubicN cubicP jitterN jitterP seed} {
    variable sineCycles
    variable sineConversions
    variable rate
    set fin [expr {$rate * $sineCycles / double($sineConversions)}]
    set conversions [run $vvp $cubicN $cubicP model_sine [list +mode=sine \
        +amplitude=0.20 +offset=0.60 +fin=$fin +conversions=$sineConversions \
        +jitter_n=$jitterN +jitter_p=$jitterP +seed=$seed]]
    foreach conversion $conversions {
        if {[dict get $conversion ovr] != 0} {
            error "model: the sine record over-ranges at [dict get $conversion vin] V"
        }
    }
    return [list $fin [lmap conversion $conversions {dict get $conversion code}]]
}

# ctrl's trim on the model at 0.40 and 0.80 V, then sixteen trimmed codes at
# each trim input and repeats at each of vins. Returns a dict: gain (G),
# s_lo, trimmed, error, low_lsb and high_lsb (signed errors of the mean
# codes at the trim inputs) and codes, {vin mean} at each of vins. A trim
# that raised TRIM_ERR returns error 1 with ctrl's registers as they stand
# and the three results empty; any other failure is an error.
proc model::trim {vvp cubicN cubicP jitterN jitterP seed
                  {vins {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}} {repeats 4}} {
    variable trimCodes
    set inputs [list 0.40 0.80 {*}$vins]
    set counts [list $trimCodes $trimCodes {*}[lrepeat [llength $vins] $repeats]]
    set name model_trim_$seed
    set log [file join [ring::setting SIGNOFF_DIR] $name.log]
    if {[catch {execute $vvp $cubicN $cubicP $name [list +mode=trim \
            +vins=[join $inputs ,] +windows=[join $counts ,] \
            +jitter_n=$jitterN +jitter_p=$jitterP +seed=$seed]} text]} {
        set lines [split [ring::read_text $log] \n]
        if {[llength [lsearch -all -regexp $lines {^trim }]] == 1
                && [regexp -line {^trim (\d+) (-?\d+) 0 1$} [ring::read_text $log] -> word sLo]
                && [lsearch -regexp $lines {convert_tb: trim failed at }] >= 0} {
            return [dict create gain [meas::trim_gain $word] s_lo $sLo trimmed 0 error 1 \
                low_lsb {} high_lsb {} codes {}]
        }
        error $text
    }
    if {[catch {
        set parsed [parse $text]
        set means [meas::code_means [dict get $parsed conversions] $counts]
        set gain [meas::trim_gain [dict get $parsed trim gain]]
    } message]} {
        error "model: $name: $message (see $log)"
    }
    set trim [dict get $parsed trim]
    lassign [meas::trim_errors [lindex $means 0 1] [lindex $means 1 1]] low high
    return [dict create gain $gain s_lo [dict get $trim s_lo] \
        trimmed [dict get $trim trimmed] error [dict get $trim error] \
        low_lsb $low high_lsb $high codes [lrange $means 2 end]]
}
