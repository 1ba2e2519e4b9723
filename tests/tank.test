package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set record [amires::record::read [file join $::root designs lna28.sized.tcl]]
set tank [amires::tank::of $record tank1]

# Runs a deck on the kit's typical resistor and capacitor models
proc kit_deck {name body} {
    set folder [file join [scratch] tank-$name]
    amires::tools::spiceinit $folder
    set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice]
    set lines [lmap line [split [string trim $body] \n] {string trim $line}]
    return [amires::tools::ngspice $folder "* amires tank device test
.lib $models/models/cornerRES.lib res_typ
.lib $models/models/cornerCAP.lib cap_typ
[join $lines \n]
.end
"]
}

# SECOND COMPUTATIONS OF THE DEVICE VALUES
test tank-rppd-kit {the rppd resistance of amires agrees with the kit's model within 0.2%, at two sizes} -body {
    set values [kit_deck rppd {
        X1 a 0 0 rppd w=2u l=4.9u
        X2 b 0 0 rppd w=0.5u l=20u
        I1 0 a dc 1m
        I2 0 b dc 1m
        .control
        op
        let ra = v(a) / 1m
        let rb = v(b) / 1m
        print ra rb
        .endc
    }]
    list [expr {abs([dict get $values ra] / [amires::tank::rppd_ohm 2e-6 4.9e-6] - 1) < 0.002}] \
        [expr {abs([dict get $values rb] / [amires::tank::rppd_ohm 0.5e-6 20e-6] - 1) < 0.002}]
} -result {1 1}

test tank-cmim-kit {the cap_cmim capacitance of amires agrees with the kit's model within 0.2%} -body {
    set values [kit_deck cmim {
        X1 a 0 cap_cmim w=8.13u l=8.13u
        V1 a 0 dc 0 ac 1
        .control
        ac lin 1 1g 1g
        let c = -imag(i(v1)) / (2 * 3.14159265358979 * 1e9)
        print c
        .endc
    }]
    expr {abs([dict get $values c] / [amires::tank::cmim_farad 8.13e-6] - 1) < 0.002}
} -result 1

test tank-q-of-shunt {a coil of Q 27.5 with the shunt for Q 10, tuned at 30 GHz, has a -3 dB band of f0 / 10 within 2%} -body {
    set l 225e-12
    set w0 [expr {2 * acos(-1) * 30e9}]
    set rs [expr {$w0 * $l / 27.5}]
    set rp [amires::tank::shunt primary $l 27.5 10 $w0]
    set c [expr {1.0 / ($w0 * $w0 * $l * (1 + 1.0 / 27.5 ** 2))}]
    set folder [file join [scratch] tank-shunt]
    amires::tools::ngspice $folder [string map [list @L $l @RS $rs @RP $rp @C $c] {* coil with its shunt
        L1 p 1 @L
        R1 1 0 @RS
        R2 p 0 @RP
        C1 p 0 @C
        I1 0 p dc 0 ac 1
        .control
        ac lin 4001 20g 40g
        let z11 = mag(v(p))
        wrdata z11.data z11
        let points = length(z11)
        print points
        .endc
        .end
    }]
    set got [amires::measure::band {*}[amires::measure::read_curve [file join $folder z11.data]]]
    expr {abs(30e9 / [dict get $got band] / 10 - 1) < 0.02}
} -result 1

# SIZING LIMITS
test tank-q-at-coil {a tank Q at the coil's own Q is refused} -body {
    amires::tank::shunt secondary 312e-12 10.79 10.79 1.9e11
} -returnCodes error -match glob -result "secondary: the tank Q of 10.8 is not below the drawn coil's own Q of 10.8"

test tank-q-just-below {a tank Q just below the coil's own Q takes a shunt of over ten times the coil's parallel resistance} -body {
    expr {[amires::tank::shunt secondary 312e-12 10.79 10.7 1.885e11] > 10 * 1.885e11 * 312e-12 * 10.79}
} -result 1

test tank-mim-too-large {a MIM just beyond the kit's 30 um side is refused} -body {
    amires::tank::cmim_side 1.356e-12
} -returnCodes error -match glob -result "a cap_cmim of 1356.0 fF needs a side of 30.010 um, outside the kit's 2.0 to 30.0 um"

test tank-mim-largest {a MIM just within the kit's 30 um side is taken} -body {
    format %.2f [expr {[amires::tank::cmim_side 1.354e-12] * 1e6}]
} -result 29.99

test tank-rppd-heads {an rppd asked for less than its heads' resistance is refused} -body {
    amires::tank::rppd_length 30 2e-6
} -returnCodes error -match glob -result "an rppd of 2 um width has 35.0 ohm in its heads alone*"

test tank-wiring-exceeds {wiring that exceeds the tank's C1 is refused} -body {
    set broken [dict get [amires::record::read [record_with {tank1 wiring C1} 120f]] tank1]
    amires::tank::devices [dict get $record xfmr1] [dict get $tank model] 2e-6 [dict get $broken wiring]
} -returnCodes error -match glob -result "primary: the coil's own capacitance and the wiring*"

# A MIM under the strap length of 5 um keeps the length and narrows
test tank-mim-strapped {a MIM of 60 fF is square, one of 34.5 fF is 5 um long and narrower with its capacitance, one of 10 fF fails} -body {
    lassign [amires::tank::cmim_strapped 60e-15] w1 l1
    lassign [amires::tank::cmim_strapped 34.5e-15] w2 l2
    list [expr {$w1 == $l1 && $w1 >= 5e-6}] [format %.2f [expr {$l2 * 1e6}]] [expr {$w2 < 5e-6}] \
        [expr {abs([amires::tank::cmim_farad_wl $w2 $l2] / 34.5e-15 - 1) < 0.005}] \
        [catch {amires::tank::cmim_strapped 10e-15} message] $message
} -result {1 5.00 1 1 1 {a cap_cmim of 10.0 fF and 5.0 um long is 1.270 um wide, under the kit's 2.0 um}}

# THE DRAWN TANK
test tank-netlist {the tank's netlist holds the MIMs and rppds that the record sizes} -body {
    set text [amires::tools::read_file [file join $::root cells tank1.spice]]
    set devices [dict get $tank devices]
    set got {}
    foreach side {1 2} {
        set cw [amires::netlist::um [dict get $devices $side cmim_w]]
        set cl [amires::netlist::um [dict get $devices $side cmim_l]]
        set w [amires::netlist::um [dict get $devices $side rppd_w]]
        set l [amires::netlist::um [dict get $devices $side rppd_l]]
        lappend got [regexp "cap_cmim w=$cw l=$cl" $text] [regexp "rppd w=$w l=$l" $text]
    }
    set got
} -result {1 1 1 1}

test tank-q2-shunt {the secondary's rppd of tank1 is the one that amires size chose for load 1, within 1%} -body {
    expr {abs([dict get $tank devices 2 rppd_ohm] / [dict get $record load1 side2 rppd] - 1) < 0.01}
} -result 1

test tank-wiring-extracted {the record's wiring capacitance at P and S is the own extraction's within 10%} -body {
    set extracted [amires::tools::read_file [file join $::root build extracted tank1.spice]]
    set got {}
    foreach node {P S} key {C1 C2} {
        set total 0.0
        foreach line [split $extracted \n] {
            if {[regexp {^C(\d+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> - a b value] && $node in [list $a $b]} {
                set total [expr {$total + [amires::record::number $value]}]
            }
        }
        lappend got [expr {abs($total / [dict get $record tank1 wiring $key] - 1) < 0.10}]
    }
    set got
} -result {1 1}

test tank-check-layout {the drawn tank's coils agree with the record and its netlist} -body {
    lassign [amires_run check-layout tank1] code output
    list $code [lindex [split $output \n] end]
} -result {0 {CHECK-LAYOUT PASS}}

cleanupTests
