# CORNERS OF THE SPECIFICATION
# The [[corner]] tables of the locked limits file: name, vdd, temp, the
# res, cap and hbt corners (typ where a table names none) and
# metal_resistance
proc amires::size::corners {path} {
    if {![file readable $path]} {
        error "$path: cannot read the corners"
    }
    set corners {}
    set current ""
    set number 0
    foreach line [split [amires::tools::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [dict create res typ cap typ hbt typ]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current ""
            continue
        }
        if {$current eq "" || $line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^(name|process|res|cap|hbt)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*metal_resistance\s*=\s*(\S+?)\s*\}$} $line -> value]
                && [string is double -strict $value]} {
            dict set current metal_resistance $value
        } else {
            error "$path: line $number of a corner is not understood: $line"
        }
    }
    if {$current ne ""} {
        lappend corners $current
    }
    set result {}
    foreach corner $corners {
        foreach key {name vdd temp metal_resistance} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {[dict exists $result [dict get $corner name]]} {
            error "$path: the corner [dict get $corner name] is named twice"
        }
        dict set result [dict get $corner name] $corner
    }
    return $result
}
