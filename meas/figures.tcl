proc meas::format_figures {figs} {
    set me meas::format_figures
    if {[llength $figs] % 2} {
        error "$me: figures must be name value pairs, got an odd list"
    }
    set text ""
    set seen {}
    foreach {name value} $figs {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "$me: bad figure name \"$name\""
        }
        if {[dict exists $seen $name]} {
            error "$me: figure \"$name\" given twice"
        }
        dict set seen $name 1

        # integers are kept as written, other numbers get 10 digits
        set value [string trim $value]
        if {[string is entier -strict $value]} {
            set out [expr {$value}]
        } elseif {[string is double -strict $value] && $value == $value
                  && abs($value) != Inf} {
            set out [format %.10g $value]
        } else {
            error "$me: figure \"$name\" is \"$value\", not a finite number"
        }
        append text "$name = $out\n"
    }
    return $text
}

proc meas::write_figures {path figs args} {
    set append 0
    foreach option $args {
        switch -- $option {
            -append { set append 1 }
            default { error "meas::write_figures: unknown option \"$option\"" }
        }
    }
    set text [format_figures $figs]

    if {$append} {
        set f [open $path a]
        try {
            puts -nonewline $f $text
        } finally {
            close $f
        }
        return $text
    }

    # replace through a temporary file
    set temporary $path.tmp[pid]
    set f [open $temporary w]
    try {
        puts -nonewline $f $text
    } finally {
        close $f
    }
    file rename -force $temporary $path
    return $text
}

# "name = number" lines back into a dict, as format_figures writes them;
# other lines are skipped, and a figure given twice or not a finite number
# is an error
proc meas::parse_figures {text} {
    set me meas::parse_figures
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$me: $name is \"$value\", not a finite number"
        }
        if {[dict exists $figures $name]} {
            error "$me: $name given twice"
        }
        dict set figures $name $value
    }
    return $figures
}
