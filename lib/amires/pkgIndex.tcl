package ifneeded amires 0.1 [list source [file join $dir amires.tcl]]
