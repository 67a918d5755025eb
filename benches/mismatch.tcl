source [file join [file dirname [info script]] ring.tcl]

# an earlier, shorter window than the transfer's, read at the same time
# after RUN in every sample
set ring::windowStart 100e-9
set ring::windowStop 200e-9

# the three decks of a sample draw the same mismatch, since they differ in
# the input value alone and the header fixes the seed
ring::setting SIGNOFF_SEED

set codes {}
foreach point [ring::frequencies {0.40 0.60 0.80}] {
    lassign $point vin fn fp
    lappend codes [expr {($fn - $fp) * $ring::codeWindow}]
}
lassign $codes low mid high
set span [expr {$high - $low}]
if {$span <= 0} {
    error "code does not rise from 0.40 V to 0.80 V (span $span)"
}

puts -nonewline [meas::format_figures [list \
    offset_pct [expr {100.0 * $mid / $span}] \
    code_0p60 $mid \
    span $span]]
