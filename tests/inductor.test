package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set ind3_record [file join $::root designs lna28.sized.tcl]
set ind3_gds [file join $::root build gds ind3.gds]
if {![file exists $ind3_gds] || ![file exists [file join $::root build layout ind3.measure]]} {
    amires_run layout ind3 $ind3_record
}
set ind3_netlist [file join $::root cells ind3.spice]
set ind3 [dict get [amires::record::read $ind3_record] ind3]

proc check_ind3 {args} {
    lassign [amires_run check-layout ind3 {*}$args] code output
    return "$code [lindex [split $output \n] end]"
}

proc ind3_netlist_with {name pattern replacement} {
    set text [amires::tools::read_file $::ind3_netlist]
    regsub $pattern $text $replacement text
    set out [file join [scratch] ind3-$name.spice]
    amires::tools::write_file $out $text
    return $out
}

proc ind3_record_with {name changes} {
    set record [design_record]
    foreach {path value} $changes {
        dict set record ind3 {*}$path $value
    }
    return [record_file ind3-$name $record]
}

# Draws ind3 from a record in a scratch folder, as amires layout does,
# and returns what measure.py reads from it
proc ind3_drawn {name record} {
    set work [file join [scratch] layout-$name]
    file delete -force $work
    file mkdir $work
    amires::tools::magic [file join $::root layout build.tcl] $work/magic.log \
        [list AMIRES_RECORD [file normalize $record] AMIRES_CELL ind3 AMIRES_OUT $work]
    amires::tools::run_python gds_marks.py $work/ind3.magic.gds $work/ind3.gds $work/ind3_coil.marks ind3_coil
    return [amires::tools::run_python measure.py $work/ind3.gds ind3]
}

set pass "0 CHECK-LAYOUT PASS"
set fail "1 CHECK-LAYOUT FAIL"

# THE CLEAN LAYOUT
test inductor-clean {the drawn inductor agrees with the record and the netlist} -body {
    check_ind3
} -result $pass

test inductor-deck {the deck reads one inductor2 with LA left of LB} -body {
    set deck [dict get [amires::netlist::measured ind3] deck]
    list [dict get $deck device] [dict get $deck order]
} -result {inductor2 {LA LB}}

# THE RECORD AGAINST THE DRAWING
test inductor-turn-off {a record one turn off fails} -body {
    check_ind3 --record [record_with {ind3 coil turns} [expr {[dict get $ind3 coil turns] + 1}]]
} -result $fail

test inductor-width-10nm {a record 10 nm wider fails} -body {
    check_ind3 --record [record_with {ind3 coil width} [expr {[dict get $ind3 coil width] + 10e-9}]]
} -result $fail

test inductor-width-5nm {a record one 5 nm grid step wider passes} -body {
    check_ind3 --record [record_with {ind3 coil width} [expr {[dict get $ind3 coil width] + 5e-9}]]
} -result $pass

test inductor-diameter-10nm {a record with the diameter 10 nm larger fails} -body {
    check_ind3 --record [record_with {ind3 coil diameter} [expr {[dict get $ind3 coil diameter] + 10e-9}]]
} -result $fail

test inductor-garbled-record {a garbled record fails} -body {
    check_ind3 --record [record_garbled]
} -result $fail

test inductor-missing-record {a missing record fails} -body {
    check_ind3 --record [file join [scratch] no-such-record.tcl]
} -result $fail

test inductor-missing-block {a record without its ind3 block fails} -body {
    check_ind3 --record [record_without ind3]
} -result $fail

# THE NETLIST AGAINST THE DRAWING
test inductor-l-past {an instance inductance 2% above the drawn coil's fails} -body {
    set l [dict get [amires::check::instance $ind3_netlist inductor2] inductance]
    check_ind3 --netlist [ind3_netlist_with l-past {\minductance=\S+} "inductance=[expr {$l * 1.02}]"]
} -result $fail

test inductor-l-within {an instance inductance 0.5% above the drawn coil's passes} -body {
    set l [dict get [amires::check::instance $ind3_netlist inductor2] inductance]
    check_ind3 --netlist [ind3_netlist_with l-within {\minductance=\S+} "inductance=[expr {$l * 1.005}]"]
} -result $pass

test inductor-l-as-length {an instance that gives its inductance as l= fails} -body {
    check_ind3 --netlist [ind3_netlist_with l-as-length {\minductance=} "l="]
} -result $fail

test inductor-q-of-tank {an instance with the tank's Q in place of the coil's fails} -body {
    check_ind3 --netlist [ind3_netlist_with q-tank {\mq=\S+} "q=[dict get $ind3 Q]"]
} -result $fail

test inductor-deck-d {an instance d off the deck's measure fails} -body {
    check_ind3 --netlist [ind3_netlist_with deck-d {\md=\S+} "d=1u"]
} -result $fail

test inductor-transformer-netlist {a netlist with an inductor3 in place of the inductor2 fails} -body {
    check_ind3 --netlist [file join $::root cells xfmr1.spice]
} -result $fail

# THE MODEL
# Complete elliptic integrals K and E of modulus k by the arithmetic-geometric mean
proc elliptic {k} {
    set a 1.0
    set b [expr {sqrt(1 - $k * $k)}]
    set sum [expr {$k * $k / 2.0}]
    set power 0.5
    for {set i 0} {$i < 40 && abs($a - $b) > 1e-15} {incr i} {
        set c [expr {($a - $b) / 2.0}]
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
        set power [expr {$power * 2}]
        set sum [expr {$sum + $power * $c * $c}]
    }
    set big [expr {acos(-1) / (2 * $a)}]
    return [list $big [expr {$big * (1 - $sum)}]]
}

# Each ring as a circular loop of equal area, with Maxwell's mutual
# inductance of coplanar coaxial loops between them
proc loops {apothems width} {
    set mu0 [expr {4e-7 * acos(-1)}]
    set gmr [expr {0.2235 * ($width + [amires::coil::metal TopMetal2 thick]) * 1e-6}]
    set radii [lmap a $apothems {expr {$a * sqrt(8 * tan(acos(-1) / 8) / acos(-1)) * 1e-6}}]
    set total 0.0
    foreach r1 $radii {
        foreach r2 $radii {
            if {$r1 == $r2} {
                set total [expr {$total + $mu0 * $r1 * (log(8 * $r1 / $gmr) - 2)}]
                continue
            }
            set k [expr {sqrt(4 * $r1 * $r2) / ($r1 + $r2)}]
            lassign [elliptic $k] big e
            set total [expr {$total + $mu0 * sqrt($r1 * $r2) * ((2 / $k - $k) * $big - 2 / $k * $e)}]
        }
    }
    return $total
}

test inductor-loops {Greenhouse's L of the drawn coil is within 10% of concentric circular loops} -body {
    set found [amires::coil::inductor $ind3]
    set rings [dict get $found drawing coils coil]
    set second [loops $rings [expr {[dict get $ind3 coil width] * 1e6}]]
    expr {abs([dict get $found model l] / $second - 1) < 0.10}
} -result 1

test inductor-loops-hand {the elliptic integrals agree with their series near k = 1, for loops of 20 and 25 um} -body {
    # k = 2 sqrt(20 x 25) / 45 = 0.993808 and k' = 1/9. By the series about k = 1,
    # K = ln(4/k') + k'^2/4 (ln(4/k') - 1) = 3.5915 and E = 1 + k'^2/2 (ln(4/k') - 1/2) = 1.0190
    lassign [elliptic 0.993808] big e
    list [format %.4f $big] [expr {abs($e - 1.0190) < 2e-4}]
} -result {3.5915 1}

test inductor-current-sheet {Greenhouse's L of the drawn coil is within 10% of the current-sheet formula} -body {
    set model [dict get [amires::coil::inductor $ind3] model]
    set turns [dict get $ind3 coil turns]
    set width [expr {[dict get $ind3 coil width] * 1e6}]
    set spacing [expr {[dict get $ind3 coil spacing] * 1e6}]
    set diameter [expr {[dict get $ind3 coil diameter] * 1e6}]
    set outer [expr {$diameter + 2 * $turns * $width + 2 * ($turns - 1) * $spacing}]
    expr {abs([dict get $model l] / [amires::coil::current_sheet $turns $outer $diameter] - 1) < 0.10}
} -result 1

test inductor-record-traced {the record's L is that of the drawn coil} -body {
    set model [dict get [amires::coil::inductor $ind3] model]
    expr {abs([dict get $model l] / [dict get $ind3 L] - 1) < 0.03}
} -result 1

test inductor-model-loss {r, q and rdc of the model agree with each other at f0} -body {
    set model [dict get [amires::coil::inductor $ind3] model]
    dict with model {}
    list [expr {abs($q - 2 * acos(-1) * $f0 * $l / $r) < 1e-9 * $q}] [expr {$r > $rdc}] [expr {$csub > 0}]
} -result {1 1 1}

test netlist-inductor-l-past {a record whose L is 4% off the drawn coil is refused} -body {
    set l [dict get [amires::coil::inductor $ind3] model l]
    amires::netlist::write ind3 [record_with {ind3 L} [expr {$l * 1.04}]] [file join [scratch] ind3-l-past.spice]
} -returnCodes error -match glob -result "*ind3.L: the record states*"

test netlist-inductor-l-within {a record whose L is 2% off the drawn coil is taken} -body {
    set l [dict get [amires::coil::inductor $ind3] model l]
    file tail [amires::netlist::write ind3 [record_with {ind3 L} [expr {$l * 1.02}]] [file join [scratch] ind3-l-within.spice]]
} -result ind3-l-within.spice

# THE DRAWING
test inductor-two-turns {a two-turn coil draws with its inner end brought out on TopMetal2} -body {
    set measured [ind3_drawn two-turns [ind3_record_with two-turns \
        {{coil turns} 2 {coil width} 8u {coil spacing} 2u {coil diameter} 100u}]]
    set deck [dict get $measured deck]
    set coil [lindex [dict get $measured coils] 0]
    list [dict get $deck device] [dict get $deck order] [dict get $deck nr_r] \
        [lmap key {turns width spacing diameter} {format %.3f [dict get $coil $key]}]
} -result {inductor2 {LA LB} 2 {2.000 8.000 2.000 100.000}}

test inductor-small {a one-turn coil of 50 um draws} -body {
    set measured [ind3_drawn small [ind3_record_with small {{coil turns} 1 {coil width} 8u {coil diameter} 50u}]]
    set coil [lindex [dict get $measured coils] 0]
    list [dict get $measured deck device] [lmap key {turns width diameter} {format %.3f [dict get $coil $key]}]
} -result {inductor2 {1.000 8.000 50.000}}

test inductor-leads-on-topmetal2 {both leads reach the IND edge on TopMetal2, left to right LA and LB} -body {
    set geometry $ind3
    dict set geometry coil turns 2
    dict set geometry coil spacing 2e-6
    set drawing [amires::coil::inductor_drawing $geometry]
    set pins [dict get $drawing pins]
    list [lindex $pins 0] [lindex $pins 1] [lindex $pins 4] [lindex $pins 5] [expr {[lindex $pins 3] < [lindex $pins 6]}]
} -result {LA TopMetal2 LB TopMetal2 1}

test inductor-coil-topmetal1 {a coil on TopMetal1 fails, because the deck measures TopMetal2} -body {
    set broken $ind3
    dict set broken coil metal TopMetal1
    amires::coil::inductor $broken
} -returnCodes error -match glob -result "coil: the kit's inductor2 is measured on TopMetal2*"

test inductor-underpass-same-metal {a two-turn coil with its underpass on the coil's metal fails} -body {
    set broken $ind3
    dict set broken coil turns 2
    dict set broken coil spacing 2e-6
    dict set broken underpass metal TopMetal2
    amires::coil::inductor $broken
} -returnCodes error -match glob -result "underpass: a coil of 2 turns needs an underpass on another metal*"

test inductor-no-room {a one-turn coil too small for its leads fails} -body {
    set broken $ind3
    dict set broken coil turns 1
    dict set broken coil width 8e-6
    dict set broken coil diameter 40e-6
    amires::coil::inductor $broken
} -returnCodes error -match glob -result "the inner diameter 40 um leaves no room for the leads of 1 turn"

test inductor-narrow-width {a width under the TopMetal2 minimum fails} -body {
    set broken $ind3
    dict set broken coil width 1.995e-6
    amires::coil::inductor $broken
} -returnCodes error -match glob -result "coil: width 1.995 um is under the TopMetal2 minimum*"

# THE OWN EXTRACTION
test extract-inductor-rewrite {Magic's netlist becomes the inductor2 with its C elements} -body {
    set magic "* NGSPICE file\n.subckt ind3 P VCC VSS\nXind3_coil_0 P VCC ind3_coil\nC0 P VSS 1f\n.ends\n"
    set text [amires::extract::rewrite ind3 $magic [amires::netlist::block ind3] {inductance 1 csub 0} {csub 40e-15} ind3_coil]
    lrange [split $text \n] 1 end-1
} -result {{.subckt ind3 P VCC VSS} {XL1 P VCC VSS inductor2 inductance=1 csub=0} {Csub1 P VSS 20f} {Csub2 VCC VSS 20f} {C0 P VSS 1f} {.ends ind3}}

test extract-inductor-three-ends {a coil call with three ends in an inductor cell fails} -body {
    amires::extract::rewrite ind3 ".subckt ind3 P VCC VSS\nXind3_coil_0 P VCC VSS ind3_coil\n.ends\n" [amires::netlist::block ind3] {} {csub 1} ind3_coil
} -returnCodes error -match glob -result "unexpected subcircuit call in Magic's netlist: Xind3_coil_0*"

test extract-inductor-extracted {the own extraction holds the inductor2 with csub = 0 and the coil's capacitance at its ends} -body {
    set text [amires::tools::read_file [file join $::root build extracted ind3.spice]]
    set csub [dict get [amires::coil::inductor $ind3] model csub]
    set halves [regexp -all -inline -line {^Csub[12] \S+ VSS (\S+)$} $text]
    list [regexp -line {^XL1 P VCC VSS inductor2 .*\mcsub=0\M} $text] \
        [lmap {- value} $halves {expr {abs([amires::record::number $value] / ($csub / 2) - 1) < 1e-3}}]
} -result {1 {1 1}}

cleanupTests
