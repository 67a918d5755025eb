# tclsh tests/cases/datasheet_run.tcl DIR: writes into DIR a made-up whole
# run of tests/cases/datasheet/ludix.toml in the layout that signoff 1.6c
# leaves (report.json, spec/values.csv, spec/table.md, one folder of logs per
# bench and run), and figures.txt of the datasheet runs with some names left out
package require sha256
lassign $argv dir
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set limits tests/cases/datasheet/limits.toml
set hash [sha2::sha256 -hex -filename [file join $root $limits]]

proc write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

write $dir/report.json [string map [list @LIMITS@ $limits @HASH@ $hash] {{
 "version": "1.6c",
 "name": "ludix",
 "top": null,
 "verdict": "OPEN",
 "release": false,
 "not_run": [],
 "figures": {"spec.code_span": 350.4},
 "checks": {
  "spec": {"status": "fail", "seconds": 1.0, "items": [], "figures": {}, "notes": []}
 },
 "inputs": {"@LIMITS@": "@HASH@", "build/layout/core.gds": "0000"}
}
}]

write $dir/spec/values.csv [join {
    row,where,value,unit,netlist
    code_span,tt,543.4,codes,extracted
    code_span,slow,350.4,codes,extracted
    code_span,fast,754.2,codes,extracted
    {linearity_stretch,tt,0.35,% FS,extracted}
    {linearity_stretch,slow,0.44,% FS,extracted}
    {linearity_stretch,fast,1.22,% FS,extracted}
    {ring_fmax,tt temp=-40,186.7,MHz,extracted}
    {ring_fmax,tt temp=85,215.1,MHz,extracted}
    {ring_fmax,slow temp=-40,132.6,MHz,extracted}
    {ring_fmax,slow temp=85,158.2,MHz,extracted}
    {ring_fmax,fast temp=-40,252.3,MHz,extracted}
    {ring_fmax,fast temp=85,277.7,MHz,extracted}
    wakeup,tt,2.08,LSB,schematic
    wakeup,slow,2.44,LSB,schematic
    wakeup,fast,2.0,LSB,schematic
    supply_current,tt,91.5,uA,schematic
    {offset_sigma,"tt, sigma of 30 samples",1.30,% FS,schematic}
    {crossing_below,tt side=-1,0.35,MHz,extracted}
    {crossing_below,slow side=-1,0.07,MHz,extracted}
    {crossing_below,fast side=-1,0.67,MHz,extracted}
    {crossing_above,tt side=1,0.14,MHz,extracted}
    {crossing_above,slow side=1,0.06,MHz,extracted}
    {crossing_above,fast side=1,0.21,MHz,extracted}
    powerdown_corners,tt,0.0018,uA,schematic
    powerdown_corners,slow,2e-05,uA,schematic
    powerdown_corners,fast,0.146,uA,schematic
} \n]\n

write $dir/spec/table.md [join {
    {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    {|---|---|---|---|---|---|---|---|}
    {| codes across the range | at least 256 | 350.4 | codes | slow | 350.4 | 754.2 | met after extraction |}
    {| stretch: linearity | at most 1 | 1.22 | % FS | fast | 0.35 | 1.22 | missed after extraction (stretch) |}
    {| highest ring frequency | at most 400 | 277.7 | MHz | fast temp=85 | 132.6 | 277.7 | met after extraction |}
    {| first code after release | at most 4 | 2.44 | LSB | slow | 2 | 2.44 | met on the schematic |}
    {| VDDA current at 250 kS/s | at most 150 | 91.5 | uA | tt | 91.5 | 91.5 | met on the schematic |}
    {| mid-scale offset | at most 3 | 1.3 | % FS | tt, sigma of 30 samples | 1.3 | 1.3 | met on the schematic |}
    {| SNDR with a 10 kHz sine, model | at least 36 |  | dB |  |  |  | not measured |}
    {| departure below the crossing | at most 0.5 | 0.67 | MHz | fast side=-1 | 0.07 | 0.67 | missed after extraction |}
    {| departure above the crossing | at most 0.5 | 0.21 | MHz | fast side=1 | 0.06 | 0.21 | met after extraction |}
    {| power-down current at every corner | at most 1 | 0.146 | uA | fast | 2e-05 | 0.146 | met on the schematic |}
} \n]\n

# bench logs: bench, run folder, log, figures
set logs {
    transfer tt command.log {code_span 543.4 linearity_pct 0.35 even_pct 0.13 odd_pct 0.19
        resid_n_pct 0.17 resid_p_pct 0.02 n_f0_mhz 117.0 n_k_mhz_per_v 350.1
        n_c2_mhz_per_v2 7.2 n_c3_mhz_per_v3 -110.5 p_f0_mhz 129.9 p_k_mhz_per_v -329.6
        p_c2_mhz_per_v2 12.3 p_c3_mhz_per_v3 95.0
        trim_gain 0.9424 trim_low_lsb -0.06 trim_high_lsb 0.12 trim_low_3sigma_lsb 0.31
        trim_high_3sigma_lsb 0.38 trim_code_0p40 -256.1 trim_code_0p45 -192.4 trim_code_0p50 -128.2 trim_code_0p55 -63.9 trim_code_0p60 0.3 trim_code_0p65 64.2 trim_code_0p70 128.4 trim_code_0p75 192.1 trim_code_0p80 256.1}
    transfer slow command.log {code_span 350.4 linearity_pct 0.44 even_pct 0.40 odd_pct 0.03
        resid_n_pct 0.04 resid_p_pct 0.03 n_f0_mhz 70.2 n_k_mhz_per_v 220.0
        n_c2_mhz_per_v2 20.0 n_c3_mhz_per_v3 -40.0 p_f0_mhz 75.1 p_k_mhz_per_v -218.0
        p_c2_mhz_per_v2 -15.0 p_c3_mhz_per_v3 30.0
        trim_gain 1.4612 trim_low_lsb 0.19 trim_high_lsb -0.25 trim_low_3sigma_lsb 0.52
        trim_high_3sigma_lsb 0.61 trim_code_0p40 -255.8 trim_code_0p45 -190.7 trim_code_0p50 -126.9 trim_code_0p55 -62.5 trim_code_0p60 1.1 trim_code_0p65 65.0 trim_code_0p70 128.8 trim_code_0p75 192.3 trim_code_0p80 255.7}
    transfer fast command.log {code_span 754.2 linearity_pct 1.22 even_pct 0.13 odd_pct 0.64
        resid_n_pct 0.15 resid_p_pct 0.14 n_f0_mhz 177.3 n_k_mhz_per_v 480.0
        n_c2_mhz_per_v2 30.0 n_c3_mhz_per_v3 -300.0 p_f0_mhz 178.0 p_k_mhz_per_v -462.0
        p_c2_mhz_per_v2 25.0 p_c3_mhz_per_v3 280.0
        trim_gain 0.6789 trim_low_lsb -0.02 trim_high_lsb 0.04 trim_low_3sigma_lsb 0.22
        trim_high_3sigma_lsb 0.27 trim_code_0p40 -256.0 trim_code_0p45 -193.9 trim_code_0p50 -130.2 trim_code_0p55 -65.4 trim_code_0p60 -0.6 trim_code_0p65 64.6 trim_code_0p70 128.9 trim_code_0p75 192.8 trim_code_0p80 256.0}
    fmax tt_temp_-40 command.log {fmax_mhz 186.7 fn_0p80_mhz 186.7}
    fmax tt_temp_85 command.log {fmax_mhz 215.1 fn_0p80_mhz 215.1}
    fmax slow_temp_-40 command.log {fmax_mhz 132.6 fn_0p80_mhz 132.6}
    fmax slow_temp_85 command.log {fmax_mhz 158.2 fn_0p80_mhz 158.2}
    fmax fast_temp_-40 command.log {fmax_mhz 252.3 fn_0p80_mhz 252.3}
    fmax fast_temp_85 command.log {fmax_mhz 277.7 fn_0p80_mhz 277.7}
    crossing tt_side_-1 command.log {below_mhz 0.35}
    crossing tt_side_1 command.log {above_mhz 0.14}
    crossing slow_side_-1 command.log {below_mhz 0.07}
    crossing slow_side_1 command.log {above_mhz 0.06}
    crossing fast_side_-1 command.log {below_mhz 0.67}
    crossing fast_side_1 command.log {above_mhz 0.21}
    system tt run.log {supply_ua 91.5}
    system tt post.log {code_span 543 wake_error_lsb 2.08}
    system slow run.log {supply_ua 52.8}
    system slow post.log {code_span 352 wake_error_lsb 2.44}
    system fast run.log {supply_ua 148.8}
    system fast post.log {code_span 753 wake_error_lsb 2.0}
    powerdown tt run.log {current_ua 0.0018}
    powerdown slow run.log {current_ua 2e-05}
    powerdown fast run.log {current_ua 0.146}
}
foreach {bench run log figures} $logs {
    # ngspice's own lines around the figures, as in a deck's log
    set text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    append text "isupply             =  9.150000e-05 from=  3.125000e-06 to=  1.112500e-05\n"
    foreach {name value} $figures {
        append text "$name = $value\n"
    }
    write $dir/spec/$bench/$run/$log $text
    write $dir/spec/$bench/$run/$log.cmd "cd /nowhere && true\n"
}

# a command's own ngspice log, which is not a figure of the bench
write $dir/spec/transfer/tt/point_0p40.log "code_span = 999\n"

write $dir/figures.txt [join {
    {revision = 0000000}
    {tt.input_on_0p40_ua = -1.81}
    {tt.input_off_0p40_ua = -1.62}
    {tt.supply_sensitivity_lsb_per_mv = 0.85}
    {tt.energy_vdda_pj = 439.2}
    {tt.wake_pwr_en_ns = 250.0}
} \n]\n
