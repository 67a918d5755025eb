# Generates doc/transfer_frequencies.png, doc/transfer_codes.png,
# doc/transfer_linearity.png and doc/sine_spectrum.png with gnuplot, from the
# transfer bench's runs: tclsh doc/plots.tcl ?RUNS? ?CORNERS?
# RUNS is the bench's folder of corner runs (build/signoff/ludix/spec/transfer
# after a sign-off), each corner's command.log holding the printed figures.
source [file join [file dirname [info script]] .. meas meas.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff ludix spec transfer]}]
set corners [expr {$argc > 1 ? [lindex $argv 1] : {tt slow fast}}]
set out [file join $root doc]
set vins {0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
set window 2e-6
set terminal "pngcairo size 640,400 font ',10'"

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# figures as the bench printed them, one "name = value" a line
proc figures {path} {
    if {![file isfile $path]} {
        error "no run log $path"
    }
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc label {vin} {
    return [string map {. p} [format %.2f $vin]]
}

proc write_data {path rows} {
    set f [open $path w]
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

# transfer points per corner
set data [file join $root build plots]
file mkdir $data
set frequencyPlots {}
set codePlots {}
set linearityPlots {}
foreach corner $corners {
    set found [figures [file join $runs $corner command.log]]
    set fns {}
    set fps {}
    foreach vin $vins {
        foreach ring {n p} {
            set name f${ring}_[label $vin]_mhz
            if {![dict exists $found $name]} {
                error "$corner: the transfer run printed no $name"
            }
        }
        lappend fns [dict get $found fn_[label $vin]_mhz]
        lappend fps [dict get $found fp_[label $vin]_mhz]
    }
    set codes [lmap fn $fns fp $fps {expr {($fn - $fp) * 1e6 * $window}}]

    # deviation from the best-fit line, in % of the line's span over the range
    lassign [meas::polyfit $vins $codes 1] intercept slope
    set fullscale [expr {abs($slope) * ([lindex $vins end] - [lindex $vins 0])}]
    set rows {}
    foreach vin $vins fn $fns fp $fps code $codes {
        set error [expr {100.0 * ($code - ($intercept + $slope * $vin)) / $fullscale}]
        lappend rows [list $vin $fn $fp $code $error]
    }
    set file [file join $data transfer_$corner.dat]
    write_data $file $rows
    lappend frequencyPlots "'$file' using 1:2 with linespoints title 'fN $corner'" \
        "'$file' using 1:3 with linespoints title 'fP $corner'"
    lappend codePlots "'$file' using 1:4 with linespoints title '$corner'"
    lappend linearityPlots "'$file' using 1:5 with linespoints title '$corner'"
}

set source "transfer bench, extracted core"
gnuplot "set terminal $terminal
set output '[file join $out transfer_frequencies.png]'
set title 'Ring frequencies ($source)'
set xlabel 'VIN (V)'
set ylabel 'edge-timed frequency (MHz)'
set key outside right
set grid
plot [join $frequencyPlots ", "]
"
gnuplot "set terminal $terminal
set output '[file join $out transfer_codes.png]'
set title 'Code in a 2 us window ($source)'
set xlabel 'VIN (V)'
set ylabel 'code (LSB)'
set key top left
set grid
plot [join $codePlots ", "]
"
gnuplot "set terminal $terminal
set output '[file join $out transfer_linearity.png]'
set title 'Deviation from the best-fit line ($source)'
set xlabel 'VIN (V)'
set ylabel 'error (% FS)'
set key top left
set grid
plot [join $linearityPlots ", "]
"

# Spectrum of the model's 10 kHz record at tt. A full-scale sine spans the
# code range of the tt transfer, so 0 dBFS is half of its code span.
set sine [file join $runs tt sine_codes.txt]
if {![file isfile $sine]} {
    error "no sine record $sine (the transfer bench writes it at tt)"
}
set samples {}
foreach line [split [string trim [read_text $sine]] \n] {
    if {![string is integer -strict [string trim $line]]} {
        error "$sine: \"$line\" is not a code"
    }
    lappend samples [string trim $line]
}
set count [llength $samples]
if {$count != 1024} {
    error "$sine: $count codes, expected 1024"
}
set span [dict get [figures [file join $runs tt command.log]] code_span]
set amplitude [expr {$span / 2.0}]

# Hann window, whose coherent gain of 1/2 is taken out
set pi [expr {acos(-1)}]
set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
set windowed {}
set index 0
foreach sample $samples {
    lappend windowed [expr {($sample - $mean) * 0.5 * (1 - cos(2 * $pi * $index / $count))}]
    incr index
}
set rate 250e3
set rows {}
for {set bin 1} {$bin <= $count / 2} {incr bin} {
    set re 0.0
    set im 0.0
    set index 0
    set step [expr {2 * $pi * $bin / $count}]
    foreach value $windowed {
        set re [expr {$re + $value * cos($step * $index)}]
        set im [expr {$im - $value * sin($step * $index)}]
        incr index
    }
    set magnitude [expr {hypot($re, $im) * 4.0 / $count}]
    set level [expr {20 * log10(max($magnitude, 1e-12) / $amplitude)}]
    lappend rows [list [expr {$bin * $rate / $count / 1e3}] $level]
}
set file [file join $data sine_spectrum.dat]
write_data $file $rows
gnuplot "set terminal $terminal
set output '[file join $out sine_spectrum.png]'
set title 'Model output, 10 kHz sine at tt, 1024 conversions, Hann window'
set xlabel 'frequency (kHz)'
set ylabel 'level (dBFS)'
set xrange \[0:125\]
set yrange \[-140:5\]
set grid
unset key
plot '$file' using 1:2 with lines
"
