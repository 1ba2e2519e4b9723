package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set record [file join $::root designs lna28.sized.tcl]
foreach name [amires::bank::names] {
    if {![file exists [file join $::root build gds $name.gds]]} {
        amires::layout::build $name $record
    }
    if {![file exists [file join $::root cells $name.spice]]} {
        amires::netlist::write $name $record [file join $::root cells $name.spice]
    }
}
set gds [file join $::root build gds bank1p.gds]
set netlist [file join $::root cells bank1p.spice]
set sizes [dict get [amires::record::read $record] banks bank1p]
set fingers [dict get [amires::record::read $record] lna bank switch fingers]

# The drawn finger, which is the record's on the 10 nm grid
set measured [amires::tools::run_python measure.py --bank $gds bank1p]
set finger [lindex [dict get $measured bits B0 fingers] 0 0]

proc check {name args} {
    lassign [amires_run check-layout $name --record $::record {*}$args] code output
    return "$code [lindex [split $output \n] end]"
}

# A copy of the record with one change, and the netlist it gives
proc changed {path value} {
    set text [amires::record::text $::record]
    dict set text {*}$path $value
    set tag [join $path -]-$value
    set out [file join [scratch] bank-record-$tag.tcl]
    amires::tools::write_file $out $text
    set spice [file join [scratch] bank-record-$tag.spice]
    amires::bank::write bank1p $out $spice
    return [list --record $out --netlist $spice]
}

# A length of the record moved by a number of um
proc moved {value um} {
    return [format %.3fu [expr {[amires::record::number $value] * 1e6 + $um}]]
}

proc perturbed {name args} {
    set out [file join [scratch] bank-$name.gds]
    exec [amires::tools::python] [file join $::cases perturb_bank_gds.py] $::gds bank1p $out {*}$args
    return $out
}

proc netlist_with {name from to} {
    set text [string map [list $from $to] [amires::tools::read_file $::netlist]]
    set out [file join [scratch] bank-$name.spice]
    amires::tools::write_file $out $text
    return $out
}

set pass "0 CHECK-LAYOUT PASS"
set fail "1 CHECK-LAYOUT FAIL"

# THE BUILT CELLS
foreach name [amires::bank::names] {
    test bank-layout-$name "the drawn $name agrees with the record and its netlist" -body {
        check $name
    } -result $pass
}

test bank-layout-bits {every bit of bank1p is traced from its gate pin to its MIMs, switches and rhigh} -body {
    lmap pin {B0 B1 B2 B3} {
        set bit [dict get $measured bits $pin]
        list [llength [dict get $bit mims]] [llength [dict get $bit fingers]] [llength [dict get $bit holds]]
    }
} -result [lmap units {1 2 4 8} {list $units [expr {$units * $fingers}] 1}]

# THE RECORD AGAINST THE DRAWING
test bank-layout-side-10nm {a record whose unit MIM is 10 nm wider fails} -body {
    check bank1p {*}[changed {banks bank1p side} [moved [dict get $sizes side] 0.01]]
} -result $fail

test bank-layout-side-5nm {a record whose unit MIM is one 5 nm grid step wider passes} -body {
    check bank1p {*}[changed {banks bank1p side} [moved [dict get $sizes side] 0.005]]
} -result $pass

test bank-layout-finger-10nm {a record whose switch fingers are 10 nm wider than drawn fails} -body {
    check bank1p {*}[changed {banks bank1p switch} [format %.3fu [expr {$fingers * ($finger + 0.01)}]]]
} -result $fail

test bank-layout-finger-5nm {a record whose switch fingers are one 5 nm grid step wider than drawn passes} -body {
    check bank1p {*}[changed {banks bank1p switch} [format %.3fu [expr {$fingers * ($finger + 0.005)}]]]
} -result $pass

test bank-layout-fingers {a record whose switches have 4 fingers fails} -body {
    check bank1p {*}[changed {lna bank switch fingers} 4]
} -result $fail

test bank-layout-hold-10nm {a record whose hold rhigh is 10 nm longer fails} -body {
    set length [dict get [amires::record::read $record] lna bank hold length]
    check bank1p {*}[changed {lna bank hold length} [moved $length 0.01]]
} -result $fail

test bank-layout-no-banks {a record without its banks fails} -body {
    set text [amires::record::text $record]
    dict unset text banks
    set out [file join [scratch] bank-record-no-banks.tcl]
    amires::tools::write_file $out $text
    check bank1p --record $out
} -result $fail

# THE DRAWING AGAINST THE RECORD
test bank-layout-mim-missing {a layout with one unit MIM of bit 3 gone fails} -body {
    check bank1p --gds [perturbed mim-missing drop 36 0]
} -result $fail

test bank-layout-mim-10nm {a layout with one unit MIM 10 nm wider fails} -body {
    check bank1p --gds [perturbed mim-10nm widen 36 0 10]
} -result $fail

test bank-layout-mim-5nm {a layout with one unit MIM one 5 nm grid step wider passes} -body {
    check bank1p --gds [perturbed mim-5nm widen 36 0 5]
} -result $pass

test bank-layout-top-plate {a layout with one MIM's top plate off TOP fails} -body {
    check bank1p --gds [perturbed top-plate drop 129 0]
} -result $fail

test bank-layout-finger-missing {a layout with one finger of bit 3 gone fails} -body {
    check bank1p --gds [perturbed finger-missing drop 5 0]
} -result $fail

test bank-layout-hold-10nm-longer {a layout with one hold rhigh 10 nm longer fails} -body {
    check bank1p --gds [perturbed hold-longer widen 128 0 10]
} -result $fail

test bank-layout-no-marks {a layout without the rhighs' EXTBlock fails} -body {
    check bank1p --gds [perturbed no-marks clear 111 0]
} -result $fail

test bank-layout-garbled-gds {a GDS that is not one fails} -body {
    set out [file join [scratch] bank-garbled.gds]
    amires::tools::write_file $out "not a GDS file\n"
    check bank1p --gds $out
} -result $fail

test bank-layout-missing-gds {a missing GDS fails} -body {
    check bank1p --gds [file join [scratch] no-such.gds]
} -result $fail

# THE NETLIST AGAINST THE RECORD
test bank-layout-netlist-count {a netlist with seven units in bit 3 fails} -body {
    check bank1p --netlist [netlist_with count "m=8" "m=7"]
} -result $fail

test bank-layout-missing-netlist {a missing netlist fails} -body {
    check bank1p --netlist [file join [scratch] no-such.spice]
} -result $fail

cleanupTests
