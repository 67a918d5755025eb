package require Tcl 8.6
package require math::linearalgebra

namespace eval meas {
    variable dir [file dirname [file normalize [info script]]]
}

foreach meas::part {wrdata edges fit transfer sndr figures noise trim} {
    source [file join $meas::dir $meas::part.tcl]
}
unset meas::part

package provide meas 1.0
