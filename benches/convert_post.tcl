source [file join [file dirname [info script]] .. meas meas.tcl]

set dir $env(SIGNOFF_DIR)
set threshold [expr {$env(SIGNOFF_VDDD) / 2.0}]
set period 125e-9
# the deck's own stop time, so that a cut-off record is refused
set f [open benches/convert.sp r]
set deck [read $f]
close $f
if {![regexp -line {^let stop_time = (\S+)$} $deck -> stop]} {
    error "benches/convert.sp sets no stop_time"
}

set wave [meas::read_wrdata [file join $dir convert.txt] 13 $stop]
set time [meas::times $wave]

set readyEdges [meas::rising_edges $time [meas::vec $wave 0] $threshold]
if {[llength $readyEdges] != 1} {
    error "expected one READY pulse, found [llength $readyEdges]"
}
set ready [lindex $readyEdges 0]

# CODE and OVR in the middle of the READY pulse
set sample [expr {$ready + $period / 2}]
if {$sample > [lindex $time end]} {
    error "READY rises at $ready s, too late to sample CODE before $stop s"
}
set index [lsearch -sorted -real -bisect $time $sample]
set ovr [expr {[lindex [meas::vec $wave 1] $index] > $threshold}]
set code 0
for {set bit 0} {$bit < 11} {incr bit} {
    if {[lindex [meas::vec $wave [expr {12 - $bit}]] $index] > $threshold} {
        incr code [expr {$bit == 10 ? -1024 : 1 << $bit}]
    }
}

puts [meas::format_figures [list \
    vin $env(SIGNOFF_VIN) \
    code $code \
    ready_us [expr {$ready * 1e6}] \
    ovr $ovr]]
