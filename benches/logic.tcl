source [file join [file dirname [info script]] .. meas meas.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# ctrl around the model
set sources [lmap file {tests/logic_tb.sv model/ludix_model.sv rtl/ctrl.sv} {file join $root $file}]
set image [file join $dir logic_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    puts $output
    fail "compile failed"
}

# RST_N low from time 0 with PD high, as the system bench drives it, then with PD low
set failures 0
set unknowns 0
foreach start {pd_high pd_low} {
    set status [catch {exec vvp -n $image +start=$start 2>@1} output]
    set log [file join $dir logic_$start.log]
    set f [open $log w]
    puts $f $output
    close $f

    if {![regexp -line {^logic_tb: (\d+) of (\d+) checks passed$} $output -> good total]
        || ![regexp -line {^logic_tb: (\d+) output bits unknown after reset$} $output -> unknown]} {
        puts $output
        fail "no summary from the run with +start=$start (log in $log)"
    }
    set bad [expr {$total - $good}]
    if {$status && $bad == 0} {
        puts $output
        fail "the run with +start=$start ended abnormally after a clean summary"
    }
    foreach line [split $output \n] {
        if {[string match FAIL* $line]} {
            puts "$start: $line"
        }
    }
    incr failures $bad
    incr unknowns $unknown
}

puts -nonewline [meas::format_figures [list failures $failures reset_unknowns $unknowns]]
