package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches convert.tcl]

# state of the run folder, so that a refused input can be seen to leave it alone
proc outState {} {
    set out [file join $::root $convert::out]
    if {![file exists $out]} {
        return none
    }
    return [file mtime $out]
}

proc runScript {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches convert.tcl] {*}$args} output]
    return [list $status $output]
}

test convert-1.1 {VDDA of the tt corner from the specification} -body {
    convert::tt_supply
} -result 1.20

test convert-2.1 {inputs from 0 V to VDDA are taken} -body {
    lmap text {0 0.45 0.60 1.20 4.5e-1 +.5} {convert::input $text 1.20}
} -result {0.0 0.45 0.6 1.2 0.45 0.5}

test convert-2.2 {text that is not a plain number is refused} -body {
    lmap text {abc {} 0x1 nan inf 450m 0.45V {0.4 0.5} 1e} {
        catch {convert::input $text 1.20} message
        regexp {^VIN must be a plain number in volts} $message
    }
} -result {1 1 1 1 1 1 1 1 1}

test convert-2.3 {inputs outside 0 V to VDDA are refused} -body {
    lmap text {-0.1 1.21 5 1e3} {
        catch {convert::input $text 1.20} message
        set message
    }
} -result [list \
    {VIN = -0.1 V lies outside 0 to 1.20 V (VDDA at tt)} \
    {VIN = 1.21 V lies outside 0 to 1.20 V (VDDA at tt)} \
    {VIN = 5 V lies outside 0 to 1.20 V (VDDA at tt)} \
    {VIN = 1e3 V lies outside 0 to 1.20 V (VDDA at tt)}]

test convert-3.1 {a refused input stops the script before the run folder is touched} -body {
    set before [outState]
    set results [list [runScript abc] [runScript 1.5]]
    list {*}$results [expr {[outState] eq $before}]
} -result {{1 {convert: VIN must be a plain number in volts (for example VIN=0.45), not "abc"}} {1 {convert: VIN = 1.5 V lies outside 0 to 1.20 V (VDDA at tt)}} 1}

test convert-3.2 {the check alone passes a good input and prints nothing} -body {
    runScript -check 0.45
} -result {0 {}}

test convert-3.3 {usage} -body {
    runScript
} -result {1 {usage: tclsh benches/convert.tcl ?-check? VIN}}

cleanupTests
