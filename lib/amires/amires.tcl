package require Tcl 8.6
package provide amires 0.1

namespace eval amires {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {record model network search prove coil tank tools device size lna netlist layout extract check measure bench
        circuit stab comp mismatch bank range register} {
    source [file join [file dirname [info script]] $part.tcl]
}
foreach part [lsort [glob -directory [file join [file dirname [info script]] size] *.tcl]] {
    source $part
}
