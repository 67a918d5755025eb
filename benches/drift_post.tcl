namespace eval drift {
    variable window 2e-6
    variable vins {0.40 0.60 0.80}
    # S_LO counts sixteen frames of two windows each, 32 raw codes
    variable sums 32
    variable halfScale 256
    variable lsbPerVolt 1280
}

source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

proc drift::read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# figures of one condition's run, as the bench printed them into its log
proc drift::figures {out corner} {
    set dir [file join $out spec drift $corner]
    if {![file isdirectory $dir]} {
        error "$corner: no run folder $dir (make drift runs it)"
    }
    set log [file join $dir command.log]
    if {![file isfile $log]} {
        error "$corner: no command.log in $dir"
    }
    set text [read_text $log]
    if {[catch {meas::parse_figures $text} figures]} {
        error "$corner: $log: $figures"
    }
    dict set figures log $log
    dict set figures last [lindex [split [string trim $text] \n] end]
    return $figures
}

proc drift::figure {figures corner name} {
    if {![dict exists $figures $name]} {
        set last [dict get $figures last]
        error "$corner: [dict get $figures log] holds no $name\
               (its last line: [expr {$last eq "" ? "none, the log is empty" : "\"$last\""}])"
    }
    return [dict get $figures $name]
}

proc drift::label {vin} {
    return [string map {. p} [format %.2f $vin]]
}

# the reference run's trim, checked
proc drift::trim {figures corner} {
    set gain [figure $figures $corner trim_gain]
    set low [figure $figures $corner trim_s_lo]
    if {!($gain > 0 && $gain < 2)} {
        error "$corner: trim_gain is $gain, outside 0 to 2"
    }
    if {![string is entier -strict $low]} {
        error "$corner: trim_s_lo is $low, not an integer"
    }
    return [list $gain $low]
}

# raw, trimmed (before rounding), ideal and residual codes at each input
proc drift::rows {figures corner gain low} {
    variable window
    variable vins
    variable sums
    variable halfScale
    variable lsbPerVolt
    set rows {}
    foreach vin $vins {
        set fn [figure $figures $corner fn_[label $vin]_mhz]
        set fp [figure $figures $corner fp_[label $vin]_mhz]
        if {$fn <= 0 || $fp <= 0} {
            error "$corner: a ring frequency at $vin V is not positive (fN $fn MHz, fP $fp MHz)"
        }
        set raw [expr {($fn - $fp) * 1e6 * $window}]
        set trimmed [expr {$gain * ($sums * $raw - $low) / $sums - $halfScale}]
        set ideal [expr {-$halfScale + $lsbPerVolt * ($vin - 0.40)}]
        lappend rows [list $vin $raw $trimmed $ideal [expr {$trimmed - $ideal}]]
    }
    return $rows
}

proc drift::condition {figures corner} {
    return [format "%s (%.2f V, %g C)" $corner \
        [figure $figures $corner vdda] [figure $figures $corner temp_c]]
}

# signed, with no sign on a value that rounds to zero
proc drift::signed {value digits} {
    set text [format %.${digits}f $value]
    if {$text == 0} {
        return [format %.${digits}f 0]
    }
    if {$value > 0} {
        return +$text
    }
    return $text
}

# the first column left-aligned, the numbers right-aligned
proc drift::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells [list [format %-*s [lindex $widths 0] [lindex $row 0]]]
        foreach width [lrange $widths 1 end] cell [lrange $row 1 end] {
            lappend cells [format %*s $width $cell]
        }
        lappend lines [join $cells "  "]
    }
    return [join $lines \n]
}

proc drift::report {out reference conditions} {
    variable halfScale
    set runs [dict create $reference [figures $out $reference]]
    foreach corner $conditions {
        dict set runs $corner [figures $out $corner]
    }
    lassign [trim [dict get $runs $reference] $reference] gain low

    set codeRows {}
    set summaryRows {}
    set middle {}
    foreach corner [dict keys $runs] {
        set figures [dict get $runs $corner]
        set name [condition $figures $corner]
        set rows [rows $figures $corner $gain $low]
        foreach row $rows {
            lassign $row vin raw trimmed ideal residual
            lappend codeRows [list $name [format %.2f $vin] [signed $raw 1] \
                [signed $trimmed 1] [signed $ideal 0] [signed $residual 1]]
        }

        # span over the range against the trim's 512, and the mid-scale code
        set span [expr {[lindex $rows end 2] - [lindex $rows 0 2]}]
        set mid [lindex $rows 1 4]
        if {$corner eq $reference} {
            set middle $mid
        }
        lappend summaryRows [list $name [format %.1f $span] \
            [signed [expr {100.0 * ($span / (2.0 * $halfScale) - 1)}] 2] \
            [signed $mid 1] [signed [expr {$mid - $middle}] 1]]
    }

    puts [format "trim at %s: ctrl's search on the model, G = %.6f, S_LO = %d" $reference $gain $low]
    puts ""
    puts [table {condition VIN raw trimmed ideal residual} $codeRows]
    puts ""
    puts [table [list condition "trimmed span" "gain error (%)" "residual at 0.60 V" "against $reference"] $summaryRows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/drift_post.tcl OUT REFERENCE CONDITION,CONDITION,..."
        exit 2
    }
    lassign $argv out reference conditions
    if {$reference eq "" || $conditions eq ""} {
        puts stderr "drift: no reference corner or no conditions given"
        exit 2
    }
    if {[catch {drift::report $out $reference [split $conditions ,]} message]} {
        puts stderr "drift: $message"
        exit 1
    }
}
