namespace eval meas {
    # tend printed with 9 digits can fall short of tend by this fraction
    variable endRelTol 1e-7
}

# long runs with small steps need `set numdgt=14` before wrdata, because the
# default 9 digits can print two time points alike (rejected as not increasing)
proc meas::read_wrdata {path nvec {tend ""}} {
    variable endRelTol
    set me "meas::read_wrdata: $path"
    if {![string is integer -strict $nvec] || $nvec < 1} {
        error "meas::read_wrdata: number of vectors must be a positive integer, got \"$nvec\""
    }
    if {$tend ne "" && ![string is double -strict $tend]} {
        error "meas::read_wrdata: end time must be a number, got \"$tend\""
    }

    # read
    if {![file exists $path]} {
        error "$me: no such file"
    }
    if {![file isfile $path]} {
        error "$me: not a regular file"
    }
    set f [open $path r]
    try {
        fconfigure $f -translation auto
        set data [read $f]
    } finally {
        close $f
    }
    if {[string trim $data] eq ""} {
        error "$me: empty file"
    }

    # character check, which also rejects nan and inf
    if {[regexp -indices {[^0-9eE.+\-\s]} $data where]} {
        set at [lindex $where 0]
        set line [expr {[regexp -all \n [string range $data 0 $at]] + 1}]
        error "$me: line $line: unparsable number\
               \"[meas::_tokenAt $data $at]\""
    }
    if {[string index $data end] ne "\n"} {
        set line [expr {[regexp -all \n $data] + 1}]
        error "$me: line $line: truncated (last row has no line end)"
    }
    set lines [split [string range $data 0 end-1] \n]
    unset data

    # row loop, generated for the vector count to keep large files fast
    set columnCount [expr {2 * $nvec}]
    set names {}
    set init {}
    set timeCheck {}
    set body {}
    set returned {$T}
    for {set i 0} {$i < $nvec} {incr i} {
        lappend names t$i v$i
        append init "set V$i {}\n"
        if {$i > 0} { append timeCheck " || \$t$i != \$t0" }
        append body "lappend V$i \$v$i\n"
        append returned " \$V$i"
    }
    set lambda [list {lines columnCount} [string map [list @NAMES@ $names \
            @INIT@ $init @TIMECHECK@ $timeCheck @BODY@ $body @RETURN@ $returned] {
        set T {}
        @INIT@
        set previous -Inf
        set lineNumber 0
        foreach line $lines {
            incr lineNumber
            if {[llength $line] != $columnCount} {
                return -code error [list columns $lineNumber [llength $line]]
            }
            lassign $line @NAMES@
            if {$t0 <= $previous@TIMECHECK@} {
                return -code error [list time $lineNumber $line $previous]
            }
            lappend T $t0
            @BODY@
            set previous $t0
        }
        return [list @RETURN@]
    }]]
    try {
        set columns [apply $lambda $lines $columnCount]
    } trap {} {message} {
        lassign $message kind lineNumber a b
        switch -- $kind {
            columns {
                set what "has $a columns, expected $columnCount ($nvec vectors)"
                if {$lineNumber == [llength $lines]} {
                    append what " -- truncated last row?"
                }
                error "$me: line $lineNumber: $what"
            }
            time {
                foreach token $a {
                    if {![string is double -strict $token]} {
                        error "$me: line $lineNumber: unparsable number \"$token\""
                    }
                }
                set t0 [lindex $a 0]
                for {set i 1} {$i < $nvec} {incr i} {
                    if {[lindex $a [expr {2*$i}]] != $t0} {
                        error "$me: line $lineNumber: time column [expr {2*$i+1}]\
                               ([lindex $a [expr {2*$i}]]) differs from column 1 ($t0)"
                    }
                }
                error "$me: line $lineNumber: time not increasing ($t0 after $b)"
            }
            default {
                error "$me: $message"
            }
        }
    }

    # tokens such as "1.2.3" or "1e" pass the character check and fail in max
    # here (a garbled repeated time column has failed the time check already)
    set c 0
    foreach column $columns {
        if {[catch {::tcl::mathfunc::max {*}$column}]} {
            set lineNumber 0
            foreach token $column {
                incr lineNumber
                if {![string is double -strict $token]} {
                    error "$me: line $lineNumber: unparsable number \"$token\""
                }
            }
            error "$me: column [expr {$c == 0 ? 1 : 2*$c}]: unparsable number"
        }
        incr c
    }

    # run length
    set T [lindex $columns 0]
    set rows [llength $T]
    if {$tend ne ""} {
        set last [lindex $T end]
        if {$last < $tend - $endRelTol * abs($tend)} {
            error "$me: run ends at $last s, short of the expected $tend s\
                   (truncated run?)"
        }
    }
    return [dict create time $T vectors [lrange $columns 1 end] rows $rows path $path]
}

proc meas::vec {wr i} {
    set vectors [dict get $wr vectors]
    if {![string is integer -strict $i] || $i < 0 || $i >= [llength $vectors]} {
        error "meas::vec: no vector $i (file has [llength $vectors])"
    }
    return [lindex $vectors $i]
}

proc meas::times {wr} {
    return [dict get $wr time]
}

proc meas::_tokenAt {s at} {
    set first $at
    while {$first > 0 && ![string is space [string index $s [expr {$first-1}]]]} { incr first -1 }
    set last $at
    set n [string length $s]
    while {$last < $n-1 && ![string is space [string index $s [expr {$last+1}]]]} { incr last }
    return [string range $s $first $last]
}
