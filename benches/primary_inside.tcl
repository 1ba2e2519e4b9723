# Three attempts at the specification's arrangement, a one-turn primary
# inside the two-turn secondary, each taken through the tank bench at typ
# with the coil model. xfmr1 as drawn (primary outside) runs the same way
# for comparison. Writes reports/primary_inside.md.
# Run from the project's root: tclsh benches/primary_inside.tcl
source [file join [file dirname [info script]] study.tcl]
namespace path amires::coil

set record [amires::record::read designs/lna28.sized.tcl]
set load [dict get $record xfmr1]
set wiring [dict get $record tank1 wiring]
set rppd_width [dict get $record tank1 rppd width]
set f0 [dict get $load f0]
set w0 [expr {2 * acos(-1) * $f0}]

# The bank must move f by 8% up from code 8, so at least 1 - 1/1.08^2 of
# each tank's C must be switchable; ideal switches, no MIM or device spread
set bank_share [expr {1 - 1 / 1.08 ** 2}]

# Primary width and inner diameter, secondary width and spacing, in um
set attempts {
    A {primary {8.0 100.0} secondary {2.5 2.5}}
    B {primary {8.0 44.0} secondary {2.0 2.0}}
    C {primary {10.0 20.0} secondary {2.0 2.0}}
}

# LEADS AND CLEARANCES, um
set lead_width 3.0      ;# TopMetal1 underpasses of the primary and of the secondary's inner end
set lead_gap 3.0        ;# between the primary's ends
set lead_out 5.0        ;# past the secondary's outer edge
set least_gap 3.0       ;# TopMetal2 space and 1 um clearance

# THE WINDINGS OF ONE GEOMETRY
# The primary is an octagon open at its top side, whose ends drop to
# TopMetal1 and run up under the secondary. The secondary is the plain
# two-turn spiral of amires coil, open at its bottom side, its inner end on
# TopMetal1 under its outer ring. The join of the two LC ends is left out.
proc windings {primary secondary gap} {
    lassign $primary wp dp
    lassign $secondary ws ss
    set ap [expr {$dp / 2.0 + $wp / 2.0}]
    set h [expr {($::lead_width + $::lead_gap) / 2.0}]
    set ring [list $h -$ap {*}[corners $ap] -$h -$ap]
    set turned {}
    foreach {x y} $ring {
        lappend turned [expr {-$x}] [expr {-$y}]
    }
    set spiral [spiral_path 2 $ws $ss [expr {2 * ($ap + $wp / 2.0 + $gap)}]]
    set outer [lindex [dict get $spiral rings] 0]
    set inner [lindex [dict get $spiral rings] end]
    set reach [expr {$outer + $ws / 2.0 + $::lead_out}]
    set one [concat \
        [segments TopMetal1 $::lead_width [list -$h $reach -$h $ap]] \
        [segments TopMetal2 $wp $turned] \
        [segments TopMetal1 $::lead_width [list $h $ap $h $reach]]]
    set xout [dict get $spiral xout]
    set xin [dict get $spiral xin]
    set two [concat \
        [segments TopMetal2 $ws [list $xout -$reach $xout -$outer]] \
        [segments TopMetal2 $ws [dict get $spiral points]] \
        [segments TopMetal1 $::lead_width [list $xin -$inner $xin -$reach]]]
    return [list $one $two]
}

proc model_of {primary secondary gap} {
    lassign [windings $primary $secondary $gap] one two
    set l1 [inductance $one $one]
    set l2 [inductance $two $two]
    set m [inductance $one $two]
    set w [expr {2 * acos(-1) * $::f0}]
    lassign $primary wp dp
    lassign $secondary ws ss
    set deck [dict create w $ws s $ss d [expr {$dp + 2 * $wp + 2 * $gap}] nr_r 2]
    return [dict create gap $gap deck $deck l1 $l1 l2 $l2 k [amires::model::coupling [expr {abs($m)}] $l1 $l2] \
        q1 [expr {$w * $l1 / [resistance $one $::f0]}] q2 [expr {$w * $l2 / [resistance $two $::f0]}] \
        tc1a [tc1 $one $::f0] tc1b [tc1 $two $::f0] \
        csub1 [substrate_cap $one] csub2 [substrate_cap $two] f0 $::f0]
}

# The gap between the coils that gives xfmr1's k, by bisection on the
# 5 nm grid; k falls as the gap grows
proc gap_for {primary secondary k} {
    set low $::least_gap
    set high 200.0
    if {[dict get [model_of $primary $secondary $low] k] < $k} {
        return $low
    }
    for {set step 0} {$step < 40 && $high - $low > 0.005} {incr step} {
        set middle [snap [expr {($low + $high) / 2.0}]]
        if {[dict get [model_of $primary $secondary $middle] k] > $k} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# THE TANK OF ONE MODEL
# As tank1 sizes it, except that a side whose coil and wiring already
# exceed its C gets no MIM. The wiring is tank1's, from its extraction.
proc tank_of {model} {
    set result {}
    foreach side {1 2} name {primary secondary} {
        set l [dict get $model l$side]
        set c [expr {1 / ($::w0 ** 2 * $l)}]
        set own [expr {[dict get $model csub$side] / 2.0 + [dict get $::wiring C$side]}]
        set mim [expr {$c - $own}]
        set side_um [expr {$mim >= [amires::tank::cmim_farad 2e-6] ? [amires::tank::cmim_side $mim] : 0}]
        set r [amires::tank::shunt $name $l [dict get $model q$side] [dict get $::load Q$side] $::w0]
        set length [amires::tank::rppd_length $r $::rppd_width]
        dict set result $side [dict create c $c own $own room [expr {$mim / $c}] cmim_side $side_um \
            cmim_farad [expr {$side_um > 0 ? [amires::tank::cmim_farad $side_um] : 0}] \
            rppd_l $length rppd_ohm [amires::tank::rppd_ohm $::rppd_width $length]]
    }
    return $result
}

# The tank as cells/tank1.spice of the copy: the coil model, the kit's
# MIMs and rppds, and tank1's wiring capacitance as C elements
proc tank_netlist {model tank} {
    set spice amires::tools::spice
    set um amires::netlist::um
    set text "* tank1 of a primary-inside attempt, written by benches/primary_inside.tcl\n"
    append text ".subckt tank1 P VCC S VSS\n"
    append text [amires::netlist::line {XT1 P VCC S VSS inductor3} \
        [amires::netlist::inductor3 $model [dict get $model deck]]]\n
    foreach side {1 2} hot {P S} {
        set device [dict get $tank $side]
        if {[dict get $device cmim_side] > 0} {
            set a [$um [dict get $device cmim_side]]
            append text "XC$side $hot VCC cap_cmim w=$a l=$a\n"
        }
        append text "XR$side $hot VCC VSS rppd w=[$um $::rppd_width] l=[$um [dict get $device rppd_l]]\n"
        append text "CW$side $hot VSS [$spice [dict get $::wiring C$side]]\n"
    }
    append text ".ends tank1\n"
    return $text
}

# THE RUNS
set copy [copy_project primary_inside]
set cell [file join $copy cells tank1.spice]
run make views
set model [amires::coil::model $load]
dict set model deck [dict get [amires::netlist::measured xfmr1] deck]
set designs [list xfmr1 [dict create model $model]]
foreach {name attempt} $attempts {
    set gap [gap_for [dict get $attempt primary] [dict get $attempt secondary] [dict get $load k]]
    dict set attempt model [model_of [dict get $attempt primary] [dict get $attempt secondary] $gap]
    lappend designs $name $attempt
}
foreach {name design} $designs {
    set tank [tank_of [dict get $design model]]
    amires::tools::write_file $cell [tank_netlist [dict get $design model] $tank]
    dict set designs $name tank $tank
    dict set designs $name figures [tank_figures $copy typ --schematic]
    file copy -force $cell [file join $copy build study-$name.spice]
}

# THE REPORT
lassign [run_name] commit date
set text "# A one-turn primary inside the two-turn secondary

Generated by benches/primary_inside.tcl on $date, at commit $commit. Each geometry is modelled with the coil model of amires (Greenhouse sums, sheet resistance with skin depth, the kit's area and fringe capacitance) and is not drawn. The gap between the coils is set for xfmr1's k of [format %.3f [dict get $load k]]. Each tank is sized as tank1 is, for f0 = [format %g [expr {$f0 / 1e9}]] GHz, xi = 1, Q1 = [format %g [dict get $load Q1]] and Q2 = [format %g [dict get $load Q2]], with tank1's extracted wiring ([format %.1f [expr {[dict get $wiring C1] * 1e15}]] and [format %.1f [expr {[dict get $wiring C2] * 1e15}]] fF) and rppds [format %g [expr {$rppd_width * 1e6}]] um wide. A side whose coil and wiring already exceed the C of xi = 1 gets no MIM. Each tank runs through `signoff sim signoff/lna.toml tank --corner typ --schematic` on a copy of the project whose cells/tank1.spice is the tank's netlist. The first row is xfmr1 as drawn, run the same way.

The room for the trim bank is the share of the tank's C that is not the coil's own capacitance at its hot end or the wiring. A bank that raises f by 8% from code 8 needs at least [format %.1f [expr {100 * $bank_share}]]% with ideal switches.

| | geometry | gap | L1 | L2 | k | coil Q1, Q2 |
|---|---|---|---|---|---|---|
"
foreach {name design} $designs {
    set model [dict get $design model]
    if {$name eq "xfmr1"} {
        set geometry "xfmr1 as drawn, primary outside"
        set gap ""
    } else {
        lassign [dict get $design primary] wp dp
        lassign [dict get $design secondary] ws ss
        set geometry [format "primary %g um wide, %g um inner diameter; secondary %g um wide, %g um spacing" $wp $dp $ws $ss]
        set gap [format "%.2f um" [dict get $model gap]]
    }
    append text [format "| %s | %s | %s | %.1f pH | %.1f pH | %.3f | %.1f, %.1f |\n" $name $geometry $gap \
        [expr {[dict get $model l1] * 1e12}] [expr {[dict get $model l2] * 1e12}] [dict get $model k] \
        [dict get $model q1] [dict get $model q2]]
}
append text "
| | C2 for xi = 1 | secondary to substrate | C2 MIM | room, secondary | room, primary | Z11 peak | -3 dB band | band | ripple |
|---|---|---|---|---|---|---|---|---|---|
"
foreach {name design} $designs {
    set tank [dict get $design tank]
    set mim [expr {[dict get $tank 2 cmim_side] > 0 ? [format "%.1f fF" [expr {[dict get $tank 2 cmim_farad] * 1e15}]] : "none"}]
    append text [format "| %s | %.1f fF | %.1f fF | %s | %.0f%% | %.0f%% | %s |\n" $name \
        [expr {[dict get $tank 2 c] * 1e15}] [expr {[dict get $design model csub2] * 1e15}] $mim \
        [expr {100 * [dict get $tank 2 room]}] [expr {100 * [dict get $tank 1 room]}] [figure_cells [dict get $design figures]]]
}
amires::tools::write_file [file join $root reports primary_inside.md] $text
puts "wrote [file join $root reports primary_inside.md]"
