package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]

# a trim run's log as the testbench prints it
set trimLog {trim 15607 -4721 1 0
code 0 0.4 -256 0
model 0 0.4 107 187 53623445.93 147217567.6 -93594121.67
code 1 0.8 257 0
model 1 0.8 247 79 123623445.9 39417567.57 84205878.33
convert_tb: 2 conversions, mode trim
/work/model/convert_tb.sv:279: $finish called at 15437500000 (1fs)
}

proc replaced {from to} {
    string map [list $from $to] $::trimLog
}

test parse-1.1 {a trim run: the trim line, each code with its ring frequencies} -body {
    set parsed [model::parse $trimLog]
    list [dict get $parsed mode] [dict get $parsed count] [dict get $parsed trim] \
        [lmap c [dict get $parsed conversions] {dict get $c code}] \
        [dict get [lindex [dict get $parsed conversions] 1] fn]
} -result {trim 2 {gain 15607 s_lo -4721 trimmed 1 error 0} {-256 257} 123623445.9}

test parse-1.2 {a sine run: codes alone, no trim line} -body {
    set parsed [model::parse "code 0 0.6 -3 0\ncode 1 0.61 5 0\nconvert_tb: 2 conversions, mode sine\n"]
    list [dict get $parsed trim] [lmap c [dict get $parsed conversions] {dict get $c code}]
} -result {{} {-3 5}}

test parse-2.1 {an unparsed line fails} -body {
    model::parse [replaced "code 1 0.8" "VCD info: dumpfile\ncode 1 0.8"]
} -returnCodes error -match glob -result {*unparsed line "VCD info: dumpfile"}

test parse-2.2 {a garbled code fails as unparsed} -body {
    model::parse [replaced "-256 0" "-25x6 0"]
} -returnCodes error -match glob -result {*unparsed line "code 0 0.4 -25x6 0"}

test parse-2.3 {no summary fails} -body {
    model::parse [replaced "convert_tb: 2 conversions, mode trim" ""]
} -returnCodes error -match glob -result {*no summary}

test parse-2.4 {a conversion missing against the summary fails} -body {
    model::parse [replaced "convert_tb: 2 conversions" "convert_tb: 3 conversions"]
} -returnCodes error -match glob -result {*2 conversions read, 3 reported}

test parse-2.5 {a trim run without its trim line fails} -body {
    model::parse [replaced "trim 15607 -4721 1 0\n" ""]
} -returnCodes error -match glob -result {*mode trim with no trim line}

test parse-2.6 {a trim line in another mode fails} -body {
    model::parse [replaced "mode trim" "mode points"]
} -returnCodes error -match glob -result {*mode points with a trim line}

test parse-2.7 {conversions out of order fail} -body {
    model::parse [replaced "code 1 0.8" "code 2 0.8"]
} -returnCodes error -match glob -result {*conversion 2 where 1 was due}

test parse-2.8 {a model line at another input than its code line fails} -body {
    model::parse [replaced "model 1 0.8" "model 1 0.4"]
} -returnCodes error -match glob -result {*model line 1 at 0.4 V*}

test parse-2.9 {a line after the summary fails} -body {
    model::parse "$trimLog\ncode 2 0.8 256 0\n"
} -returnCodes error -match glob -result {*after the summary}

test parse-2.10 {a second trim line fails} -body {
    model::parse [replaced "code 0" "trim 1 1 1 0\ncode 0"]
} -returnCodes error -match glob -result {*trim line out of place}

# ctrl's trim on the model in Icarus
set tmpbase [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set env(SIGNOFF_DIR) [file join $tmpbase model-test-[pid]]
file mkdir $env(SIGNOFF_DIR)
set tools [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint icarus $tools
if {!$tools} {
    puts "model.test: iverilog or vvp not found"
}

test trim-1.1 {a stopped N ring raises TRIM_ERR, returned as error 1 with no results} -constraints icarus -body {
    set vvp [model::build]
    set trim [model::trim $vvp {117e6 0 0 0} {130e6 -330e6 0 0} 0 0 1 {}]
    list [dict get $trim error] [dict get $trim trimmed] [dict get $trim gain] [dict get $trim low_lsb]
} -result {1 0 0.0 {}}

test trim-1.2 {linear rings of 544 codes: G = 512 / 544 and the trimmed codes at their points} -constraints icarus -body {
    set trim [model::trim $vvp {117e6 350e6 0 0} {130e6 -330e6 0 0} 0 0 1 {0.50 0.70} 2]
    list [dict get $trim error] [expr {abs([dict get $trim gain] - 512 / 544.0) < 0.002}] \
        [expr {abs([dict get $trim low_lsb]) < 0.5}] [expr {abs([dict get $trim high_lsb]) < 0.5}] \
        [lmap point [dict get $trim codes] {expr {round([lindex $point 1])}}]
} -result {0 1 1 1 {-128 128}}

# Rings of 94.246 and 392.912 counts a window at 0.40 V: each ring's mean
# count over sixteen measured conversions lies within a sixteenth of a count
# of f T, since the testbench spreads its phase over a period, and within a
# quarter over four. Without the spread the codes would repeat one count.
test trim-1.3 {the measured conversions see each ring's phase spread over a period} -constraints icarus -body {
    set text [model::execute $vvp {117.123e6 350e6 0 0} {130.456e6 -330e6 0 0} model_spread \
        [list +mode=trim +vins=0.40,0.80,0.40 +windows=16,16,4 +seed=3]]
    set counts {}
    foreach line [split $text \n] {
        if {[regexp {^model \d+ \S+ (\d+) (\d+) } $line -> countN countP]} {
            lappend counts [list $countN $countP]
        }
    }
    set expected {{94.246 392.912} {374.246 128.912} {94.246 392.912}}
    set result {}
    set start 0
    foreach length {16 16 4} means $expected {
        set run [lrange $counts $start [expr {$start + $length - 1}]]
        incr start $length
        foreach ring {0 1} mean $means {
            set values [lmap pair $run {lindex $pair $ring}]
            set average [expr {[tcl::mathop::+ {*}$values] / double($length)}]
            lappend result [expr {abs($average - $mean) <= 1.0 / $length + 1e-9
                                  && [llength [lsort -unique $values]] == 2}]
        }
    }
    list [llength $counts] $result
} -result {36 {1 1 1 1 1 1}}

file delete -force $env(SIGNOFF_DIR)
cleanupTests
