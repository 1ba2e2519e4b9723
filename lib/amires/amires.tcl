package require Tcl 8.6
package provide amires 0.1

namespace eval amires {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {record coil tools netlist layout extract check} {
    source [file join [file dirname [info script]] $part.tcl]
}
