package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set gds [file join $::root build gds xfmr1.gds]
if {![file exists $gds] || ![file exists [file join $::root build layout xfmr1.measure]]} {
    amires::layout::build xfmr1 [file join $::root designs lna28.sized.tcl]
}
set netlist [file join $::root cells xfmr1.spice]

# The drawn rings of the secondary and the primary's inner edge, um
set design [dict get [amires::record::read [file join $::root designs lna28.sized.tcl]] xfmr1]
set drawing [amires::coil::xfmr_drawing $design]
lassign [dict get $drawing coils secondary] outer_ring inner_ring
set secondary_width [expr {[dict get $design secondary width] * 1e6}]
set between [expr {($outer_ring + $inner_ring) / 2.0}]
set inside_primary [expr {[dict get $design primary diameter] * 1e6 / 2.0 - 3.0}]

# A width or diameter of the record moved by a number of um
proc moved {value um} {
    return [format %.3fu [expr {$value * 1e6 + $um}]]
}

proc check {args} {
    lassign [amires_run check-layout xfmr1 {*}$args] code output
    return "$code [lindex [split $output \n] end]"
}

proc perturbed {name args} {
    set out [file join [scratch] $name.gds]
    exec [amires::tools::python] [file join $::cases perturb_gds.py] $::gds xfmr1 $out {*}$args
    return $out
}

proc netlist_with {name key value} {
    set text [amires::tools::read_file $::netlist]
    regsub "\\m$key=\\S+" $text "$key=$value" text
    set out [file join [scratch] $name.spice]
    amires::tools::write_file $out $text
    return $out
}

set pass "0 CHECK-LAYOUT PASS"
set fail "1 CHECK-LAYOUT FAIL"

# THE CLEAN LAYOUT
test layout-clean {the drawn transformer agrees with the record and the netlist} -body {
    check
} -result $pass

test layout-deck-order {the deck numbers the ports LA, LC, LB by x} -body {
    dict get [amires::netlist::measured xfmr1] deck order
} -result {LA LC LB}

test layout-xfmr2 {the drawn stage-2 transformer agrees with the record and its netlist} -body {
    lassign [amires_run check-layout xfmr2] code output
    return "$code [lindex [split $output \n] end]"
} -result $pass

# THE RECORD AGAINST THE DRAWING
test layout-turn-off {a record one turn off fails} -body {
    check --record [record_with {xfmr1 secondary turns} 3]
} -result $fail

test layout-width-10nm {a record 10 nm wider fails} -body {
    check --record [record_with {xfmr1 secondary width} [moved [dict get $::design secondary width] 0.01]]
} -result $fail

test layout-width-5nm {a record one 5 nm grid step wider passes} -body {
    check --record [record_with {xfmr1 secondary width} [moved [dict get $::design secondary width] 0.005]]
} -result $pass

test layout-diameter-10nm {a record with the primary 10 nm larger fails} -body {
    check --record [record_with {xfmr1 primary diameter} [moved [dict get $::design primary diameter] 0.01]]
} -result $fail

test layout-garbled-record {a garbled record fails} -body {
    check --record [record_garbled]
} -result $fail

# THE DRAWING AGAINST THE RECORD
test layout-missing-coil {a layout without its secondary fails} -body {
    check --gds [perturbed no-secondary drop 0 $::inside_primary]
} -result $fail

test layout-inner-ring-wider {the secondary's inner ring 10 nm wider than its outer ring fails} -body {
    check --gds [perturbed inner-wider widen [expr {$::inner_ring - $::secondary_width}] $::between 5]
} -result $fail

test layout-outer-ring-wider {the secondary's outer ring 10 nm wider than its inner ring fails} -body {
    check --gds [perturbed outer-wider widen $::between [expr {$::outer_ring + $::secondary_width}] 5]
} -result $fail

test layout-garbled-gds {a GDS that is not one fails} -body {
    set out [file join [scratch] garbled.gds]
    amires::tools::write_file $out "not a GDS file\n"
    check --gds $out
} -result $fail

test layout-missing-gds {a missing GDS fails} -body {
    check --gds [file join [scratch] no-such.gds]
} -result $fail

# THE NETLIST AGAINST THE DRAWING
test layout-q2-of-tank {an instance with the tank's Q2 in place of the coil's fails} -body {
    check --netlist [netlist_with q2-tank q2 5]
} -result $fail

test layout-q2-past {an instance q2 1.5% above the drawn coil's fails} -body {
    set q2 [dict get [amires::check::instance $netlist] q2]
    check --netlist [netlist_with q2-past q2 [expr {$q2 * 1.015}]]
} -result $fail

test layout-q2-within {an instance q2 0.5% above the drawn coil's passes} -body {
    set q2 [dict get [amires::check::instance $netlist] q2]
    check --netlist [netlist_with q2-within q2 [expr {$q2 * 1.005}]]
} -result $pass

test layout-deck-d {an instance d off the deck's measure fails} -body {
    check --netlist [netlist_with deck-d d 110u]
} -result $fail

test layout-missing-netlist {a missing netlist fails} -body {
    check --netlist [file join [scratch] no-such.spice]
} -result $fail

# TRACING THE RECORD TO THE DRAWN COILS
test netlist-l1-past {a record whose L1 is 4% off the drawn coil is refused} -body {
    set l1 [dict get [amires::coil::model [dict get [amires::record::read [file join $::root designs lna28.sized.tcl]] xfmr1]] l1]
    amires::netlist::write xfmr1 [record_with {xfmr1 L1} [expr {$l1 * 1.04}]] [file join [scratch] l1-past.spice]
} -returnCodes error -match glob -result "*xfmr1.L1: the record states*"

test netlist-l1-within {a record whose L1 is 2% off the drawn coil is taken} -body {
    set l1 [dict get [amires::coil::model [dict get [amires::record::read [file join $::root designs lna28.sized.tcl]] xfmr1]] l1]
    file tail [amires::netlist::write xfmr1 [record_with {xfmr1 L1} [expr {$l1 * 1.02}]] [file join [scratch] l1-within.spice]]
} -result l1-within.spice

# THE OWN EXTRACTION
test extract-rewrite {Magic's netlist becomes the inductor3 with its C elements, in the schematic's port order} -body {
    set magic "* NGSPICE file\n.subckt xfmr1 P S VCC VSS\nXxfmr1_coil_0 P VCC S xfmr1_coil\nC0 P VSS 1f\n.ends\n"
    set text [amires::extract::rewrite xfmr1 $magic [amires::netlist::block xfmr1] {l1 1 csub1 0} {csub1 40e-15 csub2 20e-15} xfmr1_coil]
    lrange [split $text \n] 1 end-1
} -result {{.subckt xfmr1 P VCC S VSS} {XT1 P VCC S VSS inductor3 l1=1 csub1=0} {Csub1 P VSS 20f} {Csub2 VCC VSS 30f} {Csub3 S VSS 10f} {C0 P VSS 1f} {.ends xfmr1}}

test extract-kit-devices {kit devices are kept, and the capacitances of a node on no device are left out and counted} -body {
    set magic [join {
        ".subckt xfmr1 P S VCC VSS"
        "Xxfmr1_coil_0 P VCC S xfmr1_coil"
        "X0 P VCC VSS rppd l=4.9u w=2u"
        "X1 S VCC cap_cmim l=6.6u w=6.6u"
        "C0 P a_1_2# 0.2f"
        "C1 a_1_2# VSS 1.3f $ **FLOATING"
        "C2 P VSS 7f"
        ".ends"
    } \n]
    set lines [split [amires::extract::rewrite xfmr1 $magic [amires::netlist::block xfmr1] {} {csub1 0 csub2 0} xfmr1_coil] \n]
    list [lindex $lines 1] [lsearch -all -inline -glob $lines X*] [lsearch -all -inline -glob $lines {C[0-9]*}]
} -result {{* 2 capacitances of nodes on no device or port are left out} {{XT1 P VCC S VSS inductor3} {X0 P VCC VSS rppd l=4.9u w=2u} {X1 S VCC cap_cmim l=6.6u w=6.6u}} {{C2 P VSS 7f}}}

test extract-unknown-device {a subcircuit that is neither the coil nor a kit device fails} -body {
    amires::extract::rewrite xfmr1 ".subckt xfmr1 P S VCC VSS\nX0 P VCC sg13_lv_nmos w=1u l=1u\n.ends\n" [amires::netlist::block xfmr1] {} {csub1 1 csub2 1} xfmr1_coil
} -returnCodes error -match glob -result "unexpected subcircuit call in Magic's netlist: X0 P VCC sg13_lv_nmos*"

test extract-no-coil {Magic's netlist without the coil call fails} -body {
    amires::extract::rewrite xfmr1 ".subckt xfmr1 P S VCC VSS\nC0 P VSS 1f\n.ends\n" [amires::netlist::block xfmr1] {} {csub1 1 csub2 1} xfmr1_coil
} -returnCodes error -result "Magic's netlist of xfmr1 holds 0 coil instances, not 1"

test extract-garbled {a line Magic should not write fails} -body {
    amires::extract::rewrite xfmr1 ".subckt xfmr1 P S VCC VSS\nM1 a b c d nmos\n.ends\n" [amires::netlist::block xfmr1] {} {csub1 1 csub2 1} xfmr1_coil
} -returnCodes error -match glob -result "unexpected line in Magic's netlist*"

cleanupTests
