set root [pwd]
set here [file dirname [file normalize [info script]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set platform ihp-sg13g2
set results [file join $work results $platform ctrl base]
set logs    [file join $work logs $platform ctrl base]
set reports [file join $work reports $platform ctrl base]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# flow
# Every run starts from synthesis, because make would keep results that are
# older than an edit of the SDC or the scripts here.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& $log}]} {
    fail "the flow stopped, see $log"
}

# violations
# Routing DRC and antenna counts are the detailed router's metrics, written
# after its last antenna check (logs/.../5_2_route.json).
package require json
set metrics_file [file join $logs 5_2_route.json]
if {[catch {open $metrics_file} channel]} {
    fail "no route metrics: $metrics_file"
}
set metrics [json::json2dict [read $channel]]
close $channel
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
        fail "no $key in $metrics_file"
    }
    incr violations [dict get $metrics $key]
}
foreach report {5_route_drc.rpt drt_antennas.log} {
    set path [file join $reports $report]
    if {![file exists $path]} {
        fail "no report $path"
    }
    if {[file size $path] > 0 && $violations == 0} {
        fail "$report lists violations that the metrics do not count"
    }
}

# timing and loads
# Each corner is read alone, with the SDC's derate and the flow's own
# extraction of the routed design (results/.../6_final.spef). The loads are
# the port nets after the tree, pins and wire, the larger of the two corners.
set figures [dict create]
foreach corner {slow fast} liberty {
    sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    set env(CTRL_LIBERTY) [file join $env(FLOW_HOME) platforms $platform lib $liberty]
    set env(CTRL_RESULTS) $results
    set env(CTRL_SDC_FILE) [file join $here constraint.sdc]
    set command [list openroad -no_init -no_splash -exit -threads 2 [file join $here figures.tcl]]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "timing at $corner stopped: $output"
    }
    set channel [open [file join $work timing_$corner.rpt] w]
    puts $channel $output
    close $channel
    foreach {line name value} [regexp -all -inline -line {^figure (\S+) (\S+)$} $output] {
        if {![string is double -strict $value]} {
            fail "timing at $corner: $line"
        }
        dict set figures $corner $name $value
    }
}

foreach name {setup_slack_ns hold_slack_ns ckn_load_f ckp_load_f clk_load_f gray_paths gray_slack_ns
              cell_area_um2 die_area_um2} {
    foreach corner {slow fast} {
        if {![dict exists $figures $corner $name]} {
            fail "timing at $corner printed no $name"
        }
    }
}

# every bit of both Gray words must reach its synchroniser under the max delay
foreach corner {slow fast} {
    if {[dict get $figures $corner gray_paths] != 22} {
        fail "timing at $corner: [dict get $figures $corner gray_paths] Gray paths under the max delay, not 22"
    }
}

puts "violations = $violations"
foreach corner {slow fast} {
    foreach kind {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $kind $corner \
            [dict get $figures $corner ${kind}_slack_ns]]
    }
}
foreach corner {slow fast} {
    puts [format "gray_slack_%s_ns = %.4f" $corner [dict get $figures $corner gray_slack_ns]]
}
puts [format "cell_area_um2 = %.0f" [dict get $figures slow cell_area_um2]]
puts [format "die_area_um2 = %.0f" [dict get $figures slow die_area_um2]]
foreach port {ckn ckp clk} {
    set load [expr {max([dict get $figures slow ${port}_load_f], [dict get $figures fast ${port}_load_f])}]
    puts [format "%s_load_ff = %.2f" $port [expr {$load * 1e15}]]
}
