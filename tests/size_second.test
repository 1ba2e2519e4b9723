package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set sized [amires::record::sized [file join $::root designs lna28.sized.tcl]]
set loads {1 {k 0.205 Q1 6 Q2 4.16} 2 {k 0.205 Q1 6 Q2 4.16}}
set band {25.5e9 33.5e9}
set ripple_band {26.5e9 32.5e9}

# The elements of a Z11 load as ngspice lines, on nodes named after n
proc z11_lines {n values k} {
    lassign $values l1 l2 - c1 c2 r1 - r2
    return [list "L1$n p$n a$n $l1" "R1$n a$n 0 $r1" "C1$n p$n 0 $c1" \
        "L2$n s$n b$n $l2" "R2$n b$n 0 $r2" "C2$n s$n 0 $c2" "K$n L1$n L2$n $k"]
}

# THE STAGGER AGAINST NGSPICE
test size-cascade-ngspice {the stagger's ripple and droop agree with ngspice .ac of the three loads in a chain} -body {
    # 1 A into load 1, and unit transconductances from load 1 to load 2 and
    # from load 2 to the stage-3 tank, so that the last node carries the
    # product of the three |Z| on the stagger's own frequencies
    lassign {28.5e9 30e9 32.5e9 2} f1 f2 f3 q3
    set lines [list "I1 0 p1 dc 0 ac 1"]
    lappend lines {*}[z11_lines 1 [amires::size::z11_values $f1 0.205 6 4.16] 0.205]
    lappend lines "G2 0 p2 p1 0 1" {*}[z11_lines 2 [amires::size::z11_values $f2 0.205 6 4.16] 0.205]
    # The stage-3 tank of 1 ohm at resonance, so that its |Z| is the stagger's
    set w3 [expr {2 * acos(-1) * $f3}]
    set c3 [expr {$q3 / $w3}]
    lappend lines "G3 0 p3 p2 0 1" "L3 p3 0 [expr {1.0 / ($w3 * $w3 * $c3)}]" "C3 p3 0 $c3" "R3 p3 0 1"
    # A fine sweep that holds every frequency of the stagger, band edges included
    set folder [file join [scratch] size-cascade]
    file mkdir $folder
    amires::tools::ngspice_log $folder "* stagger chain\n[join $lines \n]\n.control\nac lin 397 20.4g 40.2g\n\
        let z = mag(v(p3))\nwrdata z.data z\n.endc\n.end\n"
    lassign [amires::measure::read_curve [file join $folder z.data]] fine values
    set fs {}
    set zs {}
    foreach f [amires::size::frequencies [expr {25.5e9 * 0.8}] [expr {33.5e9 * 1.2}] {25.5e9 33.5e9 26.5e9 32.5e9}] {
        set i [lsearch -sorted -real -bisect $fine [expr {$f + 1e3}]]
        if {abs([lindex $fine $i] - $f) > 1e3} {
            error "the sweep has no sample at $f Hz"
        }
        lappend fs $f
        lappend zs [lindex $values $i]
    }

    set peak 0.0
    set least Inf
    set low Inf
    set high 0.0
    foreach f $fs g $zs {
        set peak [expr {max($peak, $g)}]
        if {$f >= 25.5e9 && $f <= 33.5e9} {
            set least [expr {min($least, $g)}]
        }
        if {$f >= 26.5e9 && $f <= 32.5e9} {
            set low [expr {min($low, $g)}]
            set high [expr {max($high, $g)}]
        }
    }
    set figures [amires::size::cascade $loads $band $ripple_band $f1 $f2 $f3 $q3]
    list [expr {abs(20 * log10($high / $low) - [dict get $figures ripple]) < 0.01}] \
        [expr {abs(20 * log10($peak / $least) - [dict get $figures droop]) < 0.01}]
} -result {1 1}

# EACH SIDE FROM THE RECORD'S FIGURES AGAINST THE CHECK
# The resonance of each side from the record's own figures: the coil's
# parallel inductance L (1 + 1/Qc^2) with the side's whole capacitance at
# f0 (C1, C2 or C, the devices included), and its Q from the whole
# conductance at f0 (the coil's parallel loss, the rppd, the devices and
# for the stage-3 coil the output match). The check simulates the whole
# LNA, where the devices' admittance changes across the band: at load 1's
# primary their conductance rises from about 5 to 9 mS over the -3 dB
# width, so the check's Q there is about 20% above the Q of the conductance
# at f0. The two agree within 2% in f0 and 25% in Q, which still catches a
# capacitance counted twice or a loss left out.
set corner_typ [dict get [amires::size::corners [file join $::root signoff lna.limits.toml]] typ]
set checked [amires::circuit::side_figures $sized $corner_typ [file join [scratch] size-hand]]

proc from_figures {sized n side} {
    set load [dict get $sized [dict get $sized stage$n load]]
    set part [amires::size::part_of $sized $n $side]
    set record_side [dict get $sized load$n side$side]
    set w0 [expr {2 * acos(-1) * [dict get $load f0]}]
    set l [dict get $part l]
    set qc [expr {$w0 * $l / [dict get $part r]}]
    set c [expr {$n == 3 ? [dict get $load C] : [dict get $load C$side]}]
    set g [expr {[dict get $part g] + [dict get $record_side gdevice] + 1.0 / ($w0 * $l * ($qc + 1.0 / $qc))}]
    if {$n == 3} {
        set output [dict get $sized load3 output]
        set g [expr {$g + 1.0 / $output}]
    }
    set lp [expr {$l * (1 + 1.0 / ($qc * $qc))}]
    set f0 [expr {1.0 / (2 * acos(-1) * sqrt($lp * $c))}]
    return [dict create f0 $f0 Q [expr {2 * acos(-1) * $f0 * $c / $g}]]
}

foreach entry $amires::circuit::sides {
    lassign $entry n side
    test size-hand-against-check-$n-$side "[amires::circuit::side_name $sized $n $side]: the hand resonance\
            of the record's figures and the check agree within 2% in f0 and 25% in Q" -body {
        set hand [from_figures $::sized $n $side]
        set check [dict get $::checked $n $side]
        list [expr {abs([dict get $hand f0] / [dict get $check f0] - 1) < 0.02}] \
            [expr {abs([dict get $hand Q] / [dict get $check Q] - 1) < 0.25}]
    } -result {1 1}
}

# THE MILLER PART AGAINST NGSPICE
# Stage 3 at its bias, its base driven by 1 V AC and its collector on the
# stage-3 tank of the sized record, less the collector part that the
# transistor now brings itself. amires::size::base_side, which the sizing
# uses for the base of each next stage, must agree with the base current
# that ngspice gives, below the tank's resonance (where the conductance is
# negative) and at load 2's f0.
set result_folder [file join [scratch] size-miller]
file delete -force $result_folder
set stage3 [amires::device::run [file join $result_folder device] 3.6e-3 2 1.2]

# The stage-3 load as amires size holds it, from the sized record
proc load3_of {sized} {
    set inductor [dict get $sized ind3]
    set side [dict get $sized load3 side1]
    set total [expr {[dict get $side device] + [dict get $side coil] + [dict get $side wiring] \
        + [dict get $side bank] + [dict get $side mim]}]
    dict set side total $total
    dict set side output [dict get $sized load3 output]
    return [dict create kind inductor f0 [dict get $inductor f0] L [dict get $inductor L] Q [dict get $inductor Q] \
        found [dict create model [dict get [amires::coil::inductor $inductor] model]] side1 $side \
        parts [dict create cout [dict get $side device] gout [dict get $side gdevice] cin 0.0 gin 0.0]]
}

foreach {name f} [list below 25.5e9 load2 [dict get $sized xfmr2 f0]] {
    test size-miller-ngspice-$name "the base side of stage 3 agrees with ngspice at [format %.2f [expr {$f / 1e9}]] GHz within 5%" -body {
        set load [load3_of $::sized]
        lassign [amires::size::base_side $::stage3 $load $f] c_formula g_formula

        set side [dict get $load side1]
        set l [dict get $load found model l]
        set r [expr {2 * acos(-1) * [dict get $load f0] * $l / [dict get $load found model q]}]
        set g [expr {1.0 / [dict get $side rppd] + 1.0 / [dict get $side output]}]
        set folder [file join $::result_folder $name]
        file mkdir $folder
        set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
        set values [amires::tools::ngspice $folder "* stage 3 base admittance on its tank
.lib $models/cornerHBT.lib hbt_typ
X1 c b 0 0 npn13G2 Nx=2
Vb b 0 dc [dict get $::stage3 vbe] ac 1
L1 c a $l
R1 a vcc $r
C1 c vcc [expr {[dict get $side total] - [dict get $side device]}]
R2 c vcc [expr {1.0 / $g}]
Vcc vcc 0 dc 1.2
.control
ac lin 1 $f $f
let yin = -i(Vb)
let gin = real(yin)
let cin = imag(yin) / (2 * pi * $f)
print gin cin
.endc
.end
"]
        set w [expr {2 * acos(-1) * $f}]
        set error [expr {hypot([dict get $values gin] - $g_formula, $w * ([dict get $values cin] - $c_formula)) \
            / hypot($g_formula, $w * $c_formula)}]
        expr {$error < 0.05}
    } -result 1
}

cleanupTests
