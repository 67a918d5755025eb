# tclsh benches/wiring.tcl [NETLIST [CORE_SCHEMATIC]], or as a command bench
# with SIGNOFF_NETLIST holding the extracted core

namespace eval wiring {
    # matching nodes of nring and pring by their schematic names; OUT is the
    # ring output, whose name comes from the core schematic
    variable stages {{n1 n1} {n2 n2} {n3 n3} {n4 n4} {OUT OUT}}
    variable starving {{bn bp}}
    variable bias {{vg1 vg1} {vg2 vg2} {tb tb}}
}

proc wiring::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number unit]} {
        error "not a capacitance: $text"
    }
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

# total capacitance on each net from the C elements of subckt cell: to
# ground and coupling alike, since both load the node
proc wiring::totals {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f
    set inside 0
    set found 0
    set totals [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            incr found $inside
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "c"} {
            if {[llength $words] < 4} {
                error "$path: short capacitor line: $line"
            }
            set farads [value [lindex $words 3]]
            foreach net [lrange $words 1 2] {
                set key [string tolower $net]
                set old [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0.0}]
                dict set totals $key [expr {$old + $farads}]
            }
        }
    }
    if {$found != 1} {
        error "$path: no subckt $cell"
    }
    return $totals
}

# the two ring instances of core and the core net on each ring's output
# (ports VIN RUN OUT VDDR VSS)
proc wiring::rings {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set rings {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 7 && [string match -nocase x* [lindex $words 0]]} {
            set model [string tolower [lindex $words 6]]
            if {$model in {nring pring}} {
                dict set rings $model [list [string tolower [lindex $words 0]] [string tolower [lindex $words 3]]]
            }
        }
    }
    if {[dict size $rings] != 2} {
        error "$path: expected one nring and one pring instance"
    }
    return $rings
}

proc wiring::report {netlist schematic} {
    variable stages
    variable starving
    variable bias
    set totals [totals $netlist core]
    set rings [rings $schematic]
    set worst [dict create stage -1.0 starving -1.0 bias -1.0]
    set worstNode ""
    set worstMatched -1.0
    set missing {}
    set lines {}
    foreach group {stage starving bias} pairs [list $stages $starving $bias] {
        foreach pair $pairs {
            set values {}
            foreach ring {nring pring} node $pair {
                lassign [dict get $rings $ring] instance output
                set net [expr {$node eq "OUT" ? $output : "${instance}_[string tolower $node]"}]
                if {![dict exists $totals $net]} {
                    lappend missing $net
                    continue
                }
                set femto [expr {[dict get $totals $net] * 1e15}]
                lappend values $femto
                lappend lines [format "%s_%s_ff = %.4f" $ring $node $femto]
            }
            if {[llength $values] == 2} {
                set difference [expr {abs([lindex $values 0] - [lindex $values 1])}]
                if {$difference > [dict get $worst $group]} {
                    dict set worst $group $difference
                }
                if {$group ne "bias" && $difference > $worstMatched} {
                    set worstMatched $difference
                    set worstNode [join $pair /]
                }
            }
        }
    }
    if {[llength $missing] > 0} {
        error "$netlist: no capacitance on [join $missing {, }]"
    }
    puts [join $lines \n]
    puts "worst matched node: $worstNode"
    set matched [expr {max([dict get $worst stage], [dict get $worst starving])}]
    puts [format "wiring_mismatch_ff = %.4f" $matched]
    puts [format "stage_mismatch_ff = %.4f" [dict get $worst stage]]
    puts [format "starving_mismatch_ff = %.4f" [dict get $worst starving]]
    puts [format "bias_mismatch_ff = %.4f" [dict get $worst bias]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist ""
    if {[info exists env(SIGNOFF_NETLIST)]} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    set schematic ip/core.sp
    if {[llength $argv] > 0} {
        set netlist [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set schematic [lindex $argv 1]
    }
    if {[catch {wiring::report $netlist $schematic} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
