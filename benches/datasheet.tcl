source [file join [file dirname [info script]] .. meas meas.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build signoff]
set output [file join $root build datasheet runs.csv]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# every "name = number" line of the logs that a run left
proc figures {folder logs} {
    set figures {}
    set read 0
    foreach log $logs {
        set path [file join $folder $log]
        if {![file isfile $path]} continue
        incr read
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [meas::_finite $value]} {
                dict set figures $name $value
            }
        }
    }
    if {!$read} {
        error "no run in $folder (make datasheet-runs)"
    }
    return $figures
}

proc take {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}

set rows {}
proc row {name value unit source} {
    lappend ::rows [list $name $value $unit $source]
}

# own runs at tt on the extracted core
set command "signoff sim benches/datasheet.toml BENCH --corner tt"
foreach bench {input_current supply wakeup noise} logs {{run.log} {command.log} {run.log post.log} {command.log}} {
    set found($bench) [figures [file join $runs ludix-datasheet.sim.$bench spec $bench tt] $logs]
}
set source [string map {BENCH input_current} $command]
foreach vin {0p40 0p50 0p60 0p70 0p80} {
    row iin_on_${vin} [take $found(input_current) iin_on_${vin}_ua] uA $source
    row iin_pd_${vin} [take $found(input_current) iin_pd_${vin}_ua] uA $source
}
set source [string map {BENCH supply} $command]
row supply_sensitivity [take $found(supply) supply_lsb_per_mv] LSB/mV $source
foreach name {fn_1p19_mhz fp_1p19_mhz fn_1p21_mhz fp_1p21_mhz} {
    row [string range $name 0 end-4] [take $found(supply) $name] MHz $source
}
set source [string map {BENCH wakeup} $command]
foreach name {pwr_en rail_n rail_p rail_b rails run ring_n_first ring_p_first ring_n_running ring_p_running running open ready} {
    row wake_$name [take $found(wakeup) ${name}_ns] ns $source
}
foreach ring {n p} {
    row wake_period_${ring}_open [take $found(wakeup) period_${ring}_open_pct] % $source
}
set source [string map {BENCH noise} $command]
foreach ring {n p} {
    row jitter_$ring [take $found(noise) jitter_${ring}_ps] ps "$source, estimate from .noise"
    row window_noise_$ring [take $found(noise) window_${ring}_khz] kHz "$source, estimate from .noise"
}
row code_noise [take $found(noise) code_noise_lsb] LSB "$source, estimate from .noise"

# energy from the system bench at tt: the sign-off's run, else make sim BENCH=system
set energy ""
foreach {folder how} [list \
        [file join $runs ludix spec system tt] "signoff run signoff/ludix.toml, system bench at tt" \
        [file join $runs ludix.sim.system spec system tt] "signoff sim signoff/ludix.toml system --corner tt"] {
    if {[file isfile [file join $folder run.log]]} {
        set system [figures $folder {run.log}]
        set supply [take $system supply_ua]
        set vdd 1.20
        row supply_current $supply uA $how
        row conversion_energy [expr {$supply * $vdd * 4.0}] pJ "$how, supply_ua times 1.20 V times 4 us"
        set energy $how
        break
    }
}
if {$energy eq ""} {
    error "no system run at tt for the energy (make sim BENCH=system, or a sign-off)"
}

file mkdir [file dirname $output]
set f [open $output w]
puts $f "figure,value,unit,source"
foreach row $rows {
    lassign $row name value unit source
    puts $f "$name,[format %.6g $value],$unit,\"$source\""
}
close $f
puts "wrote $output ([llength $rows] figures)"

# the same figures under the names of the datasheet's tables (doc/figures.tcl)
set names {}
foreach row $rows {
    dict set names [lindex $row 0] [lindex $row 1]
}
set tables {}
foreach vin {0p40 0p50 0p60 0p70 0p80} {
    lappend tables input_on_${vin}_ua iin_on_${vin} input_off_${vin}_ua iin_pd_${vin}
}
lappend tables supply_sensitivity_lsb_per_mv supply_sensitivity energy_vdda_pj conversion_energy
foreach {table own} {pwr_en pwr_en vddrn rail_n vddrp rail_p vddrb rail_b run run
                     ckn ring_n_first ckp ring_p_first open open ready ready} {
    lappend tables wake_${table}_ns wake_$own
}
set text "revision = [exec git -C $root describe --always --dirty]\n"
foreach {table own} $tables {
    append text "tt.$table = [format %.6g [take $names $own]]\n"
}
set f [open [file join [file dirname $output] figures.txt] w]
puts -nonewline $f $text
close $f
