source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] noise.tcl]

# ctrl around the real-number model in Icarus, built from a transfer's cubics
namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sineCycles 41
    variable sineConversions 1024
    variable rate 250e3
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

# One dict per conversion (vin code ovr, and in points mode fn fp).
proc model::run {vvp cubicN cubicP name arguments} {
    lassign $cubicN f0n kn c2n c3n
    lassign $cubicP f0p kp c2p c3p
    set log [file join [ring::setting SIGNOFF_DIR] $name.log]
    set status [catch {exec vvp -n $vvp +f0n=$f0n +kn=$kn +c2n=$c2n +c3n=$c3n \
        +f0p=$f0p +kp=$kp +c2p=$c2p +c3p=$c3p {*}$arguments > $log 2>@1} message]
    set text [ring::read_text $log]
    if {$status} {
        error "model: $name failed: $message (see $log)"
    }
    if {![regexp -line {^convert_tb: (\d+) conversions} $text -> count]} {
        error "model: $name printed no summary (see $log)"
    }
    set conversions {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            code {
                lassign $fields - index vin code ovr
                lappend conversions [dict create vin $vin code $code ovr $ovr]
            }
            model {
                lassign $fields - index vin countN countP fn fp
                set last [lindex $conversions end]
                dict set last fn $fn
                dict set last fp $fp
                lset conversions end $last
            }
        }
    }
    if {[llength $conversions] != $count} {
        error "model: $name: [llength $conversions] conversions read, $count reported"
    }
    return $conversions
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
