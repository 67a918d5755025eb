package require json
package require sha256

set usage "usage: tclsh doc/figures.tcl ?-run DIR? ?-config FILE? ?-runs FILE?\
 ?-out FILE? ?-revision REV? ?-time TIME?"

set options [dict create \
    -run build/signoff/ludix \
    -config signoff/ludix.toml \
    -runs build/datasheet/figures.txt \
    -out doc/figures.rst \
    -revision "" \
    -time ""]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr $usage
        exit 2
    }
    dict set options $key $value
}

set corners {tt slow fast}

proc fail {message} {
    puts stderr "figures: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc number {text where} {
    set text [string trim $text]
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        fail "$where: \"$text\" is not a finite number"
    }
    return $text
}

# configuration rows
# only the keys that the tables need are read (name, figure, about, corners
# and stretch of each [[spec]], the corners, and include)
proc toml_string {value where} {
    if {![regexp {^"([^"]*)"$} $value -> text]} {
        fail "$where: expected a quoted string, got $value"
    }
    return $text
}

proc toml_strings {value where} {
    if {[regexp {^"[^"]*"$} $value]} {
        return [list [toml_string $value $where]]
    }
    if {![regexp {^\[(.*)\]$} $value -> inner]} {
        fail "$where: expected a list of strings, got $value"
    }
    set items {}
    foreach item [split $inner ,] {
        set item [string trim $item]
        if {$item ne ""} {
            lappend items [toml_string $item $where]
        }
    }
    return $items
}

# rows of an included file are the specification's (the locked limits), the
# others the project's own
proc read_config {path {own 1}} {
    global config_rows config_corners
    set table ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$table eq "spec"} {
                lappend config_rows [dict create stretch 0 own $own]
            }
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> table]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        if {$table eq "" && $key eq "include"} {
            foreach included [toml_strings $value $where] {
                read_config $included 0
            }
        } elseif {$table eq "corner" && $key eq "name"} {
            lappend config_corners [toml_string $value $where]
        } elseif {$table eq "spec"} {
            set row [lindex $config_rows end]
            switch -- $key {
                name - figure - about {
                    dict set row $key [toml_string $value $where]
                }
                corners {
                    dict set row corners [toml_strings $value $where]
                }
                stretch {
                    dict set row stretch [expr {$value eq "true"}]
                }
            }
            lset config_rows end $row
        }
    }
}

set config_rows {}
set config_corners {}
read_config [dict get $options -config]
if {[llength $config_rows] == 0} {
    fail "[dict get $options -config]: no \[\[spec\]\] rows"
}
foreach corner $corners {
    if {$corner ni $config_corners} {
        fail "[dict get $options -config]: no corner $corner"
    }
}
set rows {}
foreach row $config_rows {
    foreach key {name figure about} {
        if {![dict exists $row $key]} {
            fail "[dict get $options -config]: a \[\[spec\]\] row has no $key"
        }
    }
    if {![dict exists $row corners]} {
        dict set row corners $config_corners
    }
    dict set rows [dict get $row name] $row
}

# report of the run
set run [dict get $options -run]
set report_path [file join $run report.json]
if {[catch {json::json2dict [read_text $report_path]} report]} {
    fail "$report_path: $report"
}
foreach key {name version verdict not_run checks} {
    if {![dict exists $report $key]} {
        fail "$report_path: no $key"
    }
}
if {[dict get $report verdict] ni {PASS OPEN FAIL}} {
    fail "$report_path: verdict [dict get $report verdict], not a whole run"
}
if {[llength [dict get $report not_run]]} {
    fail "$report_path: not a whole run, [join [dict get $report not_run] {, }] not run"
}
if {![dict exists $report checks spec status]} {
    fail "$report_path: no spec check"
}

# the revision names the tree, so the run must have read the files that the
# tree holds now. Built files are left out, since a GDS rebuilt from the
# same script has another hash.
if {[dict exists $report inputs]} {
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        if {[string match build/* $path]} {
            continue
        }
        if {![file isfile $path] || [sha2::sha256 -hex -filename $path] ne $hash} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        fail "$report_path: changed since the run: [join [lsort -unique $changed] {, }]"
    }
}

set revision [dict get $options -revision]
foreach key {revision commit} {
    if {$revision eq "" && [dict exists $report $key]} {
        set revision [dict get $report $key]
    }
}
if {$revision eq ""} {
    fail "$report_path names no revision, so give it with -revision"
}
set time [dict get $options -time]
if {$time eq "" && [dict exists $report time]} {
    set time [dict get $report time]
}
if {$time eq ""} {
    set time [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# values.csv: row, where, value, unit, netlist
# a where is a corner, followed by " temp=T" for a row with at, or by
# ", sigma of N samples" for a mismatch row
set values_path [file join $run spec values.csv]
set lines [split [string trim [read_text $values_path]] \n]
set header [split [string trim [lindex $lines 0]] ,]
set columns {}
foreach name {row where value unit netlist} {
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        fail "$values_path: no column $name"
    }
    dict set columns $name $index
}
if {[llength $lines] < 2} {
    fail "$values_path: no values"
}
set values {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set where "$values_path:$number"
    set fields {}
    foreach {- quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,]*))} $line] {
        lappend fields [expr {$quoted ne "" ? $quoted : $plain}]
    }
    if {[llength $fields] != [llength $header]} {
        fail "$where: [llength $fields] fields, expected [llength $header]"
    }
    set name [lindex $fields [dict get $columns row]]
    if {![dict exists $rows $name]} {
        fail "$where: row $name is not in [dict get $options -config]"
    }
    set place [lindex $fields [dict get $columns where]]
    if {![regexp {^(\w+)(?:,? (.*))?$} $place -> corner qualifier]} {
        fail "$where: unreadable where \"$place\""
    }
    if {$corner ni $corners} {
        fail "$where: corner $corner is not one of $corners"
    }
    set netlist [lindex $fields [dict get $columns netlist]]
    if {$netlist ni {extracted configured schematic model}} {
        fail "$where: netlist \"$netlist\" is not extracted, configured, schematic or model"
    }
    dict lappend values $name [dict create \
        corner $corner \
        qualifier $qualifier \
        value [number [lindex $fields [dict get $columns value]] $where] \
        unit [lindex $fields [dict get $columns unit]] \
        netlist $netlist]
}

# table.md: limit and status of every row, found by its about text
set table_path [file join $run spec table.md]
set table {}
set number 0
foreach line [split [read_text $table_path] \n] {
    incr number
    if {![string match |* $line] || [string match "| Row |*" $line] || [string match |---* $line]} {
        continue
    }
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8} {
        fail "$table_path:$number: [llength $cells] cells, expected 8"
    }
    lassign $cells about limit - unit - - - status
    if {[dict exists $table $about]} {
        fail "$table_path:$number: \"$about\" stands twice"
    }
    dict set table $about [dict create limit $limit unit $unit status $status]
}
dict for {name row} $rows {
    if {![dict exists $table [dict get $row about]]} {
        fail "$table_path: no line for row $name"
    }
}

# bench figures, "name = value" lines of the output that signoff keeps of a
# deck (run.log), its post script (post.log) or a command (command.log). A
# command's own ngspice logs lie beside them and are not read. A name that
# two logs of one run print is refused, since either could be the figure.
proc bench_figures {bench folder} {
    global run
    set path [file join $run spec $bench $folder]
    set logs [lmap name {run.log post.log command.log} {
        set log [file join $path $name]
        if {![file isfile $log]} continue
        set log
    }]
    if {[llength $logs] == 0} {
        fail "$path: no logs"
    }
    set figures {}
    foreach log $logs {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {[dict exists $figures $name]} {
                    fail "$path: $name printed twice"
                }
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc bench_figure {bench folder name} {
    global run
    set figures [bench_figures $bench $folder]
    if {![dict exists $figures $name]} {
        fail "[file join $run spec $bench $folder]: no figure $name"
    }
    return [number [dict get $figures $name] "$bench $folder $name"]
}

# datasheet runs, "name = value" lines with text for revision and time
set runs_path [dict get $options -runs]
set datasheet_runs {}
if {[file exists $runs_path]} {
    set number 0
    foreach line [split [read_text $runs_path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.+)$} $line -> name value]} {
            fail "$runs_path:$number: not a name = value line"
        }
        if {[dict exists $datasheet_runs $name]} {
            fail "$runs_path:$number: $name given twice"
        }
        if {$name ni {revision time}} {
            set value [number $value "$runs_path:$number"]
        }
        dict set datasheet_runs $name [string trim $value]
    }
}

proc run_value {name format} {
    global datasheet_runs
    if {![dict exists $datasheet_runs $name]} {
        return "not run"
    }
    return [format $format [dict get $datasheet_runs $name]]
}

# RST
proc list_table {caption widths header body} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [linsert $body 0 $header] {
        set first 1
        foreach cell $row {
            set mark [expr {$first ? "*" : " "}]
            append text [string trimright "   $mark - $cell"]\n
            set first 0
        }
    }
    return "$text\n"
}

proc significant {value} {
    return [format %.4g $value]
}

# specification rows
# signoff names the transistor netlist that a bench was given; these rows
# judge a figure of the real-number model instead
set model_rows {sndr sndr_stretch logic_bench logic_reset trim_low trim_high trim_low_3sigma trim_high_3sigma}
set comparison_rows {model_agreement}
set spec_body {}
set own_body {}
dict for {name row} $rows {
    set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set qualifiers {}
    set netlists {}
    foreach entry $found {
        if {[dict get $entry qualifier] ne "" && [dict get $entry qualifier] ni $qualifiers} {
            lappend qualifiers [dict get $entry qualifier]
        }
        if {[dict get $entry netlist] ni $netlists} {
            lappend netlists [dict get $entry netlist]
        }
    }
    set cells {}
    foreach corner $corners {
        set text [lmap entry $found {
            if {[dict get $entry corner] ne $corner} continue
            significant [dict get $entry value]
        }]
        if {[llength $text]} {
            lappend cells [join $text ", "]
        } elseif {$corner in [dict get $row corners]} {
            lappend cells "not measured"
        } else {
            lappend cells ""
        }
    }
    set line [dict get $table [dict get $row about]]
    set label "$name ([dict get $line unit])"
    if {[llength $qualifiers]} {
        append label ", [join $qualifiers {, }]"
    }
    set limit [dict get $line limit]
    if {[dict get $row stretch]} {
        append limit " (stretch)"
    }
    set status [dict get $line status]
    regsub { \(stretch\)$} $status "" status
    regsub {^(met|missed) .*$} $status {\1} status
    set source [join $netlists ", "]
    if {$name in $model_rows} {
        set source model
    } elseif {$name in $comparison_rows} {
        set source [string trim "model against $source"]
    }
    set entry [list $label $limit {*}$cells \
        [lindex [split [dict get $row figure] .] 0] $source $status]
    if {[dict get $row own]} {
        lappend own_body $entry
    } else {
        lappend spec_body $entry
    }
}

# bench figures per corner: label, format, then bench, folder suffix and name
# of each number in a cell
set bench_rows {
    {"code span (codes)" %.1f {transfer "" code_span}}
    {"linearity (% FS)" %.2f {transfer "" linearity_pct}}
    {"even, odd part (% FS)" %.2f {transfer "" even_pct} {transfer "" odd_pct}}
    {"f0 of nring, pring at 0.60 V (MHz)" %.2f {transfer "" n_f0_mhz} {transfer "" p_f0_mhz}}
    {"gain of nring, pring (MHz/V)" %.1f {transfer "" n_k_mhz_per_v} {transfer "" p_k_mhz_per_v}}
    {"c2 of nring, pring (MHz/V^2)" %.1f {transfer "" n_c2_mhz_per_v2} {transfer "" p_c2_mhz_per_v2}}
    {"c3 of nring, pring (MHz/V^3)" %.1f {transfer "" n_c3_mhz_per_v3} {transfer "" p_c3_mhz_per_v3}}
    {"cubic residual of nring, pring (% FS)" %.2f {transfer "" resid_n_pct} {transfer "" resid_p_pct}}
    {"highest ring frequency at -40 C, 85 C (MHz)" %.1f {fmax _temp_-40 fmax_mhz} {fmax _temp_85 fmax_mhz}}
    {"departure at -2, -1 MHz from the crossing (MHz)" %.2f {crossing _side_-1 below_mhz}}
    {"departure at 1, 2 MHz from the crossing (MHz)" %.2f {crossing _side_1 above_mhz}}
    {"system code span (codes)" %.0f {system "" code_span}}
    {"wake-up error at 0.60 V (LSB)" %.2f {system "" wake_error_lsb}}
    {"VDDA current at 250 kS/s (uA)" %.1f {system "" supply_ua}}
    {"power-down current (uA)" %.3g {powerdown "" current_ua}}
}

# the netlist that signoff reports for each bench, from the rows it judges
set bench_netlists {}
dict for {name row} $rows {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $values $name]} {
        continue
    }
    foreach entry [dict get $values $name] {
        if {![dict exists $bench_netlists $bench] || [dict get $entry netlist] ni [dict get $bench_netlists $bench]} {
            dict lappend bench_netlists $bench [dict get $entry netlist]
        }
    }
}

set bench_body {}
foreach item $bench_rows {
    set parts [lassign $item label format]
    set cells {}
    foreach corner $corners {
        set numbers {}
        foreach part $parts {
            lassign $part bench suffix name
            lappend numbers [format $format [bench_figure $bench $corner$suffix $name]]
        }
        lappend cells [join $numbers ", "]
    }
    set bench [lindex $parts 0 0]
    if {![dict exists $bench_netlists $bench]} {
        fail "$values_path: no row judges bench $bench, so its netlist is unknown"
    }
    lappend bench_body [list $label {*}$cells $bench [join [dict get $bench_netlists $bench] ", "]]
}

# the offset is a statistic of the samples, which signoff computes
if {![dict exists $values offset_sigma]} {
    fail "$values_path: no row offset_sigma"
}
set entry [lindex [dict get $values offset_sigma] 0]
set cells {}
foreach corner $corners {
    if {[dict get $entry corner] eq $corner} {
        lappend cells [format %.2f [dict get $entry value]]
    } else {
        lappend cells ""
    }
}
lappend bench_body [list "mid-scale offset, [dict get $entry qualifier] (% FS)" {*}$cells \
    mismatch [dict get $entry netlist]]

# the trim on each corner's model, and the wake-up error carried into trimmed codes
set trim_body {}
foreach {label format names} {
    "gain G" %.4f {trim_gain}
    "error at 0.40, 0.80 V, seed 1 (LSB)" %.2f {trim_low_lsb trim_high_lsb}
    "absolute mean plus three sigma over the seeds at 0.40, 0.80 V (LSB)" %.2f {trim_low_3sigma_lsb trim_high_3sigma_lsb}
} {
    set cells [lmap corner $corners {
        join [lmap name $names {format $format [bench_figure transfer $corner $name]}] ", "
    }]
    lappend trim_body [list $label {*}$cells transfer model]
}
foreach label {0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80} {
    set vin [string map {p .} $label]
    set ideal [expr {round(-256 + 1280 * ($vin - 0.40))}]
    set cells [lmap corner $corners {format %.2f [bench_figure transfer $corner trim_code_$label]}]
    lappend trim_body [list "trimmed code at $vin V (ideal $ideal)" {*}$cells transfer model]
}
set cells [lmap corner $corners {
    format %.2f [expr {[bench_figure system $corner wake_error_lsb] * [bench_figure transfer $corner trim_gain]}]
}]
lappend trim_body [list "wake-up error at 0.60 V in trimmed codes (LSB)" {*}$cells \
    "system, transfer" "extracted times model"]

# datasheet runs
set vins {0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80}
set input_body {}
foreach label $vins {
    set cells [list [format %.2f [string map {p .} $label]]]
    foreach corner $corners {
        lappend cells [run_value $corner.input_on_${label}_ua %.3f] [run_value $corner.input_off_${label}_ua %.3f]
    }
    lappend input_body $cells
}
set supply_body {}
foreach {label name format} {
    "code at 0.60 V against VDDA (LSB/mV)" supply_sensitivity_lsb_per_mv %.2f
    "nring at 0.60 V against VDDA (MHz/mV)" fn_sensitivity_mhz_per_mv %.3f
    "pring at 0.60 V against VDDA (MHz/mV)" fp_sensitivity_mhz_per_mv %.3f
} {
    lappend supply_body [list $label {*}[lmap corner $corners {run_value $corner.$name $format}]]
}
set energy_body {}
foreach {label name format} {
    "VDDA energy per conversion (pJ)" energy_vdda_pj %.1f
} {
    lappend energy_body [list $label {*}[lmap corner $corners {run_value $corner.$name $format}]]
}
set wake_body {}
foreach {label name} {
    "PWR_EN asserted" wake_pwr_en_ns
    "VDDRN within 0.5 mV of settled" wake_vddrn_ns
    "VDDRP within 0.5 mV of settled" wake_vddrp_ns
    "VDDRB within 0.5 mV of settled" wake_vddrb_ns
    "RUN asserted" wake_run_ns
    "first CKN edge" wake_ckn_ns
    "first CKP edge" wake_ckp_ns
    "window opens (first capture edge)" wake_open_ns
    "first READY" wake_ready_ns
} {
    lappend wake_body [list $label {*}[lmap corner $corners {run_value $corner.$name %.1f}]]
}

set runs_name "``make datasheet-runs``"
if {[dict exists $datasheet_runs time]} {
    append runs_name " of [dict get $datasheet_runs time]"
}
if {[dict exists $datasheet_runs revision]} {
    append runs_name " at revision [dict get $datasheet_runs revision]"
}
if {![file exists $runs_path]} {
    append runs_name ", which has not been run ($runs_path is missing)"
}

# output
set run_name "``signoff run [dict get $options -config]``\
 (signoff [dict get $report version]) of $time at revision $revision, verdict [dict get $report verdict]"
set text ".. Generated by doc/figures.tcl from the signoff run in [dict get $options -run]\
 ($time, revision $revision) and from $runs_path.\n"
append text ".. Edits are lost at the next make datasheet.\n\n"

append text ".. part spec\n\n"
append text "From $run_name.\n\n"
append text [list_table "Rows of the specification" "22 14 10 10 10 10 10 14" \
    {row limit tt slow fast bench source status} $spec_body]
if {[llength $own_body]} {
    append text [list_table "Rows of the project's own configuration" "22 14 10 10 10 10 10 14" \
        {row limit tt slow fast bench source status} $own_body]
}

append text ".. part benches\n\n"
append text "From $run_name.\n\n"
append text [list_table "Main bench figures" "34 14 14 14 12 12" \
    {figure tt slow fast bench source} $bench_body]

append text ".. part trim\n\n"
append text "From $run_name.\n\n"
append text [list_table "Trim on the model of each corner" "34 14 14 14 12 12" \
    {figure tt slow fast bench source} $trim_body]

foreach {part caption widths header body} [list \
    input "Input current into VIN (uA)" "10 15 15 15 15 15 15" \
        {"VIN (V)" "tt, on" "tt, power-down" "slow, on" "slow, power-down" "fast, on" "fast, power-down"} $input_body \
    supply "Supply sensitivity at mid-scale" "40 20 20 20" {figure tt slow fast} $supply_body \
    energy "Energy of a conversion" "40 20 20 20" {figure tt slow fast} $energy_body \
    wake "Wake-up from the release of PD (ns)" "40 20 20 20" {event tt slow fast} $wake_body] {
    append text ".. part $part\n\n"
    append text "From $runs_name.\n\n"
    append text [list_table $caption $widths $header $body]
}
append text ".. part end\n"

# written through a temporary file, so that a failed run leaves the old file
set out [dict get $options -out]
set temporary $out.tmp[pid]
set f [open $temporary w]
puts -nonewline $f $text
close $f
file rename -force $temporary $out
