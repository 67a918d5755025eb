set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

# tcltest files, each in its own interpreter
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
             $output -> total filePassed fileSkipped fileFailed]} {
        puts "$name: no tcltest summary"
        incr failed
        continue
    }
    incr passed $filePassed
    incr failed $fileFailed
    if {$status} {
        puts "$name: exited abnormally after its summary"
        incr failed
    }
}

# Icarus testbench of ctrl
proc run_ctrl_tb {root} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            puts "ctrl_tb: $tool not found"
            return {0 1}
        }
    }
    cd $root
    file mkdir build/rtl
    set status [catch {exec iverilog -g2012 -o build/rtl/ctrl_tb.vvp tests/ctrl_tb.sv rtl/ctrl.sv 2>@1} output]
    if {$output ne ""} {
        puts $output
    }
    if {$status} {
        puts "ctrl_tb: compile failed"
        return {0 1}
    }
    set status [catch {exec vvp -n build/rtl/ctrl_tb.vvp 2>@1} output]
    puts $output
    if {![regexp -line {^ctrl_tb: (\d+) of (\d+) checks passed$} $output -> good total]} {
        puts "ctrl_tb: no summary line"
        return {0 1}
    }
    set bad [expr {$total - $good}]
    if {$status && $bad == 0} {
        puts "ctrl_tb: exited abnormally after its summary"
        incr bad
    }
    return [list $good $bad]
}

lassign [run_ctrl_tb $root] good bad
incr passed $good
incr failed $bad

# logic bench of ctrl around the model, whose figures must both be 0
proc run_logic_bench {root} {
    set status [catch {exec [info nameofexecutable] [file join $root benches logic.tcl] 2>@1} output]
    puts $output
    if {$status} {
        puts "logic bench: failed to run"
        return {0 1}
    }
    set good 0
    set bad 0
    foreach figure {failures reset_unknowns} {
        if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
            puts "logic bench: no figure $figure"
            incr bad
        } elseif {$value != 0} {
            incr bad
        } else {
            incr good
        }
    }
    return [list $good $bad]
}

lassign [run_logic_bench $root] good bad
incr passed $good
incr failed $bad

# closing line, which must stay last
puts "tests: $passed passed, $failed failed"
exit [expr {($failed > 0 || $passed + $failed == 0) ? 1 : 0}]
