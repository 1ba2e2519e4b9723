package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# THE STAGE WITH A FEEDBACK CAPACITOR
# Input conductance g1, output conductance g2, transconductance gm and Cf
# from output to input: y11 = g1 + jb, y12 = -jb, y21 = gm - jb,
# y22 = g2 + jb with b = w Cf
set stage_values {g1 0.01 g2 0.005 gm 0.04}

proc stage_netlist {cf} {
    return ".subckt lna RFIN RFOUT VCC VSS
Rin RFIN VSS [expr {1 / [dict get $::stage_values g1]}]
Cf RFIN RFOUT $cf
Gm RFOUT VSS RFIN VSS [dict get $::stage_values gm]
Rout RFOUT VSS [expr {1 / [dict get $::stage_values g2]}]
.ends lna
"
}

proc stage_y {cf f} {
    set b [expr {2 * acos(-1) * $f * $cf}]
    dict with ::stage_values {}
    return [list [list $g1 $b] [list 0.0 [expr {-$b}]] [list $gm [expr {-$b}]] [list $g2 $b]]
}

# Rollett's K from the Y-parameters: (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|
proc rollett_y {y} {
    lassign $y y11 y12 y21 y22
    set product [amires::device::mul $y12 $y21]
    return [expr {(2 * [lindex $y11 0] * [lindex $y22 0] - [lindex $product 0]) / [amires::bench::cabs $product]}]
}

# S from Y in 50 ohm: S = (1 - y)(1 + y)^-1 with y = 50 Y
proc s_from_y {y} {
    lassign [lmap v $y {amires::device::mul $v {50.0 0.0}}] a b c d
    set one {1.0 0.0}
    set p11 [amires::device::add $one $a]
    set p22 [amires::device::add $one $d]
    set det [amires::device::sub [amires::device::mul $p11 $p22] [amires::device::mul $b $c]]
    set m11 [amires::device::sub $one $a]
    set m22 [amires::device::sub $one $d]
    set s11 [amires::device::div [amires::device::add [amires::device::mul $m11 $p22] [amires::device::mul $b $c]] $det]
    set s22 [amires::device::div [amires::device::add [amires::device::mul $m22 $p11] [amires::device::mul $b $c]] $det]
    set s12 [amires::device::div [amires::device::mul {-2.0 0.0} $b] $det]
    set s21 [amires::device::div [amires::device::mul {-2.0 0.0} $c] $det]
    return [list $s11 $s12 $s21 $s22]
}

# mu by its geometric meaning: the least |gamma_L| over the load
# reflections that make |gamma_in| reach 1, by a scan of 720 directions
# and a bisection along each
proc gamma_in {s g} {
    lassign $s s11 s12 s21 s22
    set loop [amires::device::sub {1.0 0.0} [amires::device::mul $s22 $g]]
    return [amires::bench::cabs [amires::device::add $s11 \
        [amires::device::div [amires::device::mul [amires::device::mul $s12 $s21] $g] $loop]]]
}

proc mu_geometric {s} {
    set least 1e9
    for {set i 0} {$i < 720} {incr i} {
        set angle [expr {$i * acos(-1) / 360}]
        set direction [list [expr {cos($angle)}] [expr {sin($angle)}]]
        set inside 0.0
        set reached ""
        for {set r 0.01} {$r <= 20} {set r [expr {$r + 0.01}]} {
            if {[gamma_in $s [amires::device::mul $direction [list $r 0.0]]] >= 1} {
                set reached $r
                break
            }
            set inside $r
        }
        if {$reached eq ""} {
            continue
        }
        for {set k 0} {$k < 40} {incr k} {
            set middle [expr {($inside + $reached) / 2}]
            if {[gamma_in $s [amires::device::mul $direction [list $middle 0.0]]] >= 1} {
                set reached $middle
            } else {
                set inside $middle
            }
        }
        set least [expr {min($least, $reached)}]
    }
    return $least
}

# The stage's S-parameters at 28 GHz through the rf bench's own deck
proc stage_s {name cf} {
    set settings [signoff_folder stage-$name [list ".temp 27" ".param vdd=1.2"] [stage_netlist $cf] 27]
    set folder [dict get $settings SIGNOFF_DIR]
    amires::tools::ngspice_log $folder [amires::bench::rf_deck [dict get $settings SIGNOFF_HEADER] \
        [dict get $settings SIGNOFF_NETLIST]]
    set data [amires::bench::read_sp [file join $folder rf.data]]
    set i [lsearch -exact -real [dict get $data f] 28e9]
    return [lmap key {s11 s12 s21 s22} {lindex [dict get $data $key] $i}]
}

proc s_near {a b} {
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, [amires::bench::cabs [amires::device::sub $x $y]])}]
    }
    return [expr {$worst < 1e-4}]
}

test stab-stage-stable {the stage with 10 fF of feedback: S of the bench's deck, K and |Delta|, and mu as the least distance to the unstable loads} -body {
    set y [stage_y 10e-15 28e9]
    set s [stage_s stable 10e-15]
    set hand [s_from_y $y]
    lassign [amires::bench::rollett {*}$s] k delta
    set mu [amires::bench::mu {*}$s]
    list [s_near $s $hand] [format %.3f [rollett_y $y]] [format %.3f $k] [expr {$delta < 1}] \
        [format %.3f [mu_geometric $hand]] [format %.3f $mu]
} -result {1 1.464 1.464 1 1.165 1.165}

test stab-stage-unstable {the stage with 30 fF of feedback: K under 1 by both routes, and mu under 1 and equal to its geometric value} -body {
    set y [stage_y 30e-15 28e9]
    set s [stage_s unstable 30e-15]
    set hand [s_from_y $y]
    lassign [amires::bench::rollett {*}$s] k delta
    set mu [amires::bench::mu {*}$s]
    list [s_near $s $hand] [format %.3f [rollett_y $y]] [format %.3f $k] \
        [format %.3f [mu_geometric $hand]] [format %.3f $mu]
} -result {1 0.600 0.600 0.760 0.760}

# KICKS OF A TANK
# 300 pH and 107.7 fF resonate at 28 GHz. 500 ohm across them alone
# gives a Q of 9.5; with -450 ohm beside it the net 2250 ohm is negative,
# and the ringing grows by e^(w t / 2Q) = 22 times in 1.5 ns.
proc tank_kicks {name resistors} {
    set folder [file join [scratch] stab-tank-$name]
    file delete -force $folder
    set circuit [list "Lt t 0 300p" "Ct t 0 107.7f" {*}$resistors]
    set kicks {tank {0 t}}
    set watched {tank {t 0}}
    set printed [amires::tools::ngspice $folder \
        [amires::stab::kick_deck "kick of a tank" $circuit $kicks $watched]]
    return [amires::stab::swings $printed $kicks $watched]
}

test stab-kick-growing {a kick into a tank with a negative resistor does not decay} -body {
    set swings [tank_kicks growing {"Rloss t 0 500" "Rneg t 0 -450"}]
    list [amires::stab::decays $swings] [expr {[amires::stab::ratio $swings] > 1}]
} -result {0 1}

test stab-kick-damped {a kick into the damped tank decays} -body {
    set swings [tank_kicks damped {"Rloss t 0 500"}]
    list [amires::stab::decays $swings] [expr {[amires::stab::ratio $swings] < 1e-4}]
} -result {1 1}

# THE LNA KICKED, ITS PORTS ON EITHER GROUND
# With the ports on the chip's VSS every kick decays; with them on the
# board's ground the VSS lead is common to input, output and supply, and
# reports/supply_kick.md found a kick that does not decay at every corner
proc lna_kicks {name ground} {
    set text ""
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names] lna] {
        append text [amires::tools::read_file [file join $::root cells $cell.spice]]
    }
    set settings [signoff_folder stab-$name [amires::lna::typ_header 1.2] $text 27]
    set record [amires::record::sized [file join $::root designs lna28.sized.tcl]]
    set circuit [amires::stab::circuit [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST] \
        [amires::circuit::wiring_lines $record] $ground]
    return [amires::stab::kick_swings [file join [dict get $settings SIGNOFF_DIR] kicks] $circuit]
}

test stab-lna-chip-ground {at typ every kick of the LNA decays with its ports on the chip's VSS} -body {
    amires::stab::decays [lna_kicks chip vss]
} -result 1

test stab-lna-board-ground {at typ a kick of the LNA does not decay with its ports on the board's ground} -body {
    amires::stab::decays [lna_kicks board 0]
} -result 0

# THE JUDGEMENT
proc swing {early middle late} {
    return [dict create k [dict create early $early middle $middle late $late]]
}

test stab-decay-limit {a late swing just under a tenth of the early one decays, one at a tenth or just over does not} -body {
    list [amires::stab::decays [swing 1.0 0.2 0.0999]] [amires::stab::decays [swing 1.0 0.2 0.1]] \
        [amires::stab::decays [swing 1.0 0.2 0.1001]]
} -result {1 0 0}

test stab-decay-rising {a small late swing that still rises does not decay, one that falls does} -body {
    list [amires::stab::decays [swing 1.0 1e-3 1.1e-3]] [amires::stab::decays [swing 1.0 1e-3 0.9e-3]]
} -result {0 1}

test stab-decay-floor {a rising swing just under the floor decays, one just over does not} -body {
    list [amires::stab::decays [swing 1.0 5e-5 0.99e-4]] [amires::stab::decays [swing 1.0 5e-5 1.01e-4]]
} -result {1 0}

test stab-decay-any {one kick that does not decay among others that do gives 0, in either order} -body {
    set good [dict create early 1.0 middle 1e-3 late 1e-4]
    set bad [dict create early 1.0 middle 0.2 late 0.3]
    list [amires::stab::decays [dict create a $good b $bad]] [amires::stab::decays [dict create a $bad b $good]]
} -result {0 0}

test stab-swing-orders {the largest swing of each window is found whichever node holds it} -body {
    set kicks {k {0 a}}
    set watched {a {a 0} b {b 0}}
    set first [amires::stab::swings {early_k_a 2.0 middle_k_a 0.1 late_k_a 0.01 early_k_b 1.0 middle_k_b 0.5 late_k_b 0.3} \
        $kicks $watched]
    set second [amires::stab::swings {early_k_a 1.0 middle_k_a 0.5 late_k_a 0.3 early_k_b 2.0 middle_k_b 0.1 late_k_b 0.01} \
        $kicks $watched]
    list [dict get $first k] [dict get $second k] [amires::stab::ratio $first]
} -result {{early 2.0 middle 0.5 late 0.3} {early 2.0 middle 0.5 late 0.3} 0.15}

test stab-swing-missing {a swing that was not printed fails} -body {
    amires::stab::swings {early_k_a 2.0 middle_k_a 1.0} {k {0 a}} {a {a 0}}
} -returnCodes error -result {the kick run printed no late_k_a}

test stab-swing-negative {a negative swing fails} -body {
    amires::stab::swings {early_k_a 2.0 middle_k_a 1.0 late_k_a -1} {k {0 a}} {a {a 0}}
} -returnCodes error -match glob -result {late_k_a is a negative swing*}

test stab-swing-still {a kick that moves no watched node fails} -body {
    amires::stab::swings {early_k_a 0 middle_k_a 0 late_k_a 0} {k {0 a}} {a {a 0}}
} -returnCodes error -result {the kick k moved no watched node}

test stab-decays-empty {no judged kick fails} -body {
    amires::stab::decays {}
} -returnCodes error -result {no kick was judged}

test stab-deck-empty {a kick deck without kicks fails} -body {
    amires::stab::kick_deck title {} {} {a {a 0}}
} -returnCodes error -match glob -result {*at least one kick*}

cleanupTests
