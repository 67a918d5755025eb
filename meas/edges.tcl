proc meas::rising_edges {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "meas::rising_edges: [llength $times] times but\
               [llength $values] values"
    }
    if {![string is double -strict $threshold]} {
        error "meas::rising_edges: threshold must be a number, got \"$threshold\""
    }

    # a sample at the threshold counts as above it
    set edges {}
    set previousTime ""
    set previousValue ""
    foreach t $times v $values {
        if {$previousValue ne "" && $previousValue < $threshold && $v >= $threshold} {
            lappend edges [expr {$previousTime + ($threshold - $previousValue)
                                 * ($t - $previousTime) / ($v - $previousValue)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $edges
}

proc meas::edges_within {edges from to} {
    if {![string is double -strict $from] || ![string is double -strict $to]
            || $to <= $from} {
        error "meas::edges_within: bad window \[$from, $to\]"
    }
    set inside {}
    foreach t $edges {
        if {$t >= $from && $t <= $to} {
            lappend inside $t
        }
    }
    return $inside
}

proc meas::edge_count {edges from to} {
    return [llength [edges_within $edges $from $to]]
}

proc meas::edge_freq {edges from to {minEdges 3}} {
    if {![string is integer -strict $minEdges] || $minEdges < 2} {
        error "meas::edge_freq: minimum edge count must be an integer >= 2,\
               got \"$minEdges\""
    }
    set inside [edges_within $edges $from $to]
    set n [llength $inside]
    if {$n < $minEdges} {
        error "meas::edge_freq: $n rising edges in \[$from, $to\] s,\
               need at least $minEdges (ring not oscillating?)"
    }
    set span [expr {[lindex $inside end] - [lindex $inside 0]}]
    if {$span <= 0} {
        error "meas::edge_freq: edges in \[$from, $to\] do not span any time"
    }
    return [expr {($n - 1) / double($span)}]
}

proc meas::rising_freq {times values threshold from to {minEdges 3}} {
    return [edge_freq [rising_edges $times $values $threshold] $from $to $minEdges]
}

proc meas::rising_count {times values threshold from to} {
    return [edge_count [rising_edges $times $values $threshold] $from $to]
}
