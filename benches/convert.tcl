namespace eval convert {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable out build/convert
}

# the deck's stop time in us, for the progress line
proc convert::stop_us {} {
    variable root
    set f [open [file join $root benches convert.sp] r]
    set deck [read $f]
    close $f
    if {![regexp -line {^let stop_time = (\S+)$} $deck -> stop]} {
        error "benches/convert.sp sets no stop_time"
    }
    return [expr {$stop * 1e6}]
}

# VDDA of the tt corner, from the specification's corners
proc convert::tt_supply {} {
    variable root
    set path [file join $root signoff ludix.limits.toml]
    set f [open $path r]
    set text [read $f]
    close $f
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line {^\s*name\s*=\s*"tt"\s*$} $block]
                && [regexp -line {^\s*vdd\s*=\s*([0-9.]+)\s*$} $block -> vdd]} {
            return $vdd
        }
    }
    error "no vdd for the tt corner in $path"
}

# the input in volts, or an error that says why it cannot be converted
proc convert::input {text vdda} {
    set number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    if {![regexp $number $text]} {
        error "VIN must be a plain number in volts (for example VIN=0.45), not \"$text\""
    }
    set vin [expr {double($text)}]
    if {$vin < 0 || $vin > $vdda} {
        error "VIN = $text V lies outside 0 to $vdda V (VDDA at tt)"
    }
    return $vin
}

# last time that the deck has logged, in us
proc convert::progress {log} {
    if {![file isfile $log]} {
        return 0
    }
    set f [open $log r]
    set text [read $f]
    close $f
    set done 0
    foreach {line time} [regexp -all -inline -line {^progress ([0-9.eE+-]+) us$} $text] {
        set done $time
    }
    return $done
}

proc convert::figures {path} {
    set figures {}
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $f
    return $figures
}

proc convert::run {vin} {
    variable root
    variable out
    cd $root
    set stop [stop_us]

    # the run folder of an earlier input would show its progress until
    # signoff empties the folder
    file delete -force $out

    set command [list signoff sim benches/convert.toml convert --corner tt --at vin=$vin --out $out]
    puts [join $command]
    set start [clock milliseconds]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set terminal [dict exists [fconfigure stdout] -mode]
    set shown 0
    set output ""

    # progress once a second, on one line on a terminal and every 0.5 us in a log
    while {1} {
        append output [read $pipe]
        if {[eof $pipe]} {
            break
        }
        set log [lindex [glob -nocomplain [file join $out spec convert * run.log]] 0]
        set done [progress $log]
        set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
        set line [format "simulated %.1f of %.2f us, %.1f minutes" $done $stop $minutes]
        if {$terminal} {
            puts -nonewline "\r$line"
            flush stdout
        } elseif {$done >= $shown + 0.5} {
            puts $line
            set shown $done
        }
        after 1000
    }
    if {$terminal} {
        puts ""
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    puts -nonewline $output
    if {$failed} {
        error "signoff sim failed: $message"
    }

    # signoff exits 0 even when a bench prints nothing, so the figures are checked here
    set post [lindex [glob -nocomplain [file join $out spec convert * post.log]] 0]
    if {$post eq ""} {
        error "no post.log under $out, so no code was read"
    }
    set figures [figures $post]
    foreach name {vin code ready_us ovr} {
        if {![dict exists $figures $name]} {
            error "$post holds no $name"
        }
    }
    if {abs([dict get $figures vin] - $vin) > 1e-9} {
        error "$post is for VIN = [dict get $figures vin] V, not $vin V"
    }
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
    puts [format "VIN %g V at tt: CODE %d, READY at %.3f us, OVR %d (%.1f minutes)" \
        $vin [dict get $figures code] [dict get $figures ready_us] [dict get $figures ovr] $minutes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set check [expr {[lindex $argv 0] eq "-check"}]
    if {$check} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/convert.tcl ?-check? VIN"
        exit 2
    }
    if {[catch {convert::input [lindex $argv 0] [convert::tt_supply]} vin]} {
        puts stderr "convert: $vin"
        exit 1
    }
    if {!$check && [catch {convert::run $vin} message]} {
        puts stderr "convert: $message"
        exit 1
    }
}
