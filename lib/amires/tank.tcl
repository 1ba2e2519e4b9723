namespace eval amires::tank {
    # KIT FIGURES OF THE TANK DEVICES
    # Typical rppd sheet (ohm/sq), width gain of the body per side and the
    # head resistance of each end (ohm m), and the cap_cmim area (F/um2) and
    # perimeter (F/um) capacitance, all as in the kit's ngspice models
    variable rppd {sheet 260.0 xw 0.006e-6 head 35e-6 min_width 0.5e-6 min_length 0.5e-6}
    variable cmim {area 1.5e-15 perimeter 0.04e-15 min_side 2.0 max_side 30.0}
    # The tank cell straps each MIM's plates across its width, above and
    # below its centre line, which needs a length of 5 um (layout/tank.tcl);
    # a smaller MIM keeps that length and is narrower
    variable strap_width 5.0
    # Devices are drawn centred, so their sizes are whole steps of 10 nm
    variable grid 0.01
}

proc amires::tank::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Typical resistance of an rppd of width w and length l, in m
proc amires::tank::rppd_ohm {w l} {
    variable rppd
    dict with rppd {}
    return [expr {$sheet * $l / ($w + 2 * $xw) + 2 * $head / $w}]
}

# Length, on the grid, of an rppd of width w that has the resistance r
proc amires::tank::rppd_length {r w} {
    variable rppd
    dict with rppd {}
    set body [expr {$r - 2 * $head / $w}]
    if {$body <= 0} {
        error "an rppd of [format %g [expr {$w * 1e6}]] um width has [format %.1f [expr {2 * $head / $w}]] ohm\
            in its heads alone, more than the [format %.1f $r] ohm asked for"
    }
    set l [expr {[snap [expr {$body * ($w + 2 * $xw) / $sheet * 1e6}]] * 1e-6}]
    if {$l < $min_length} {
        error "an rppd of [format %.1f $r] ohm is shorter than the kit's [expr {$min_length * 1e6}] um"
    }
    return $l
}

# Capacitance of a square cap_cmim of side a, in m
proc amires::tank::cmim_farad {a} {
    variable cmim
    set a [expr {$a * 1e6}]
    return [expr {[dict get $cmim area] * $a * $a + [dict get $cmim perimeter] * 4 * $a}]
}

# Capacitance of a cap_cmim of width w and length l, in m
proc amires::tank::cmim_farad_wl {w l} {
    variable cmim
    set w [expr {$w * 1e6}]
    set l [expr {$l * 1e6}]
    return [expr {[dict get $cmim area] * $w * $l + [dict get $cmim perimeter] * 2 * ($w + $l)}]
}

# Width and length in m, on the grid, of the tank cell's cap_cmim of
# capacitance c: square, or strap_width long and narrower where the square
# would be shorter. The cell straps the plates along the width, above and
# below the MIM's centre line, so the length holds the straps.
proc amires::tank::cmim_strapped {c} {
    variable cmim
    variable strap_width
    set a [expr {[cmim_side $c] * 1e6}]
    if {$a >= $strap_width} {
        return [list [expr {$a * 1e-6}] [expr {$a * 1e-6}]]
    }
    dict with cmim {}
    set l $strap_width
    set w [snap [expr {($c - 2 * $perimeter * $l) / ($area * $l + 2 * $perimeter)}]]
    if {$w < $min_side} {
        error "a cap_cmim of [format %.1f [expr {$c * 1e15}]] fF and $l um long is [format %.3f $w] um wide,\
            under the kit's $min_side um"
    }
    return [list [expr {$w * 1e-6}] [expr {$l * 1e-6}]]
}

# Side in m, on the grid, of the square cap_cmim of capacitance c
proc amires::tank::cmim_side {c} {
    variable cmim
    dict with cmim {}
    set p [expr {4 * $perimeter}]
    set a [snap [expr {(-$p + sqrt($p * $p + 4 * $area * $c)) / (2 * $area)}]]
    if {$a < $min_side || $a > $max_side} {
        error "a cap_cmim of [format %.1f [expr {$c * 1e15}]] fF needs a side of [format %.3f $a] um,\
            outside the kit's $min_side to $max_side um"
    }
    return [expr {$a * 1e-6}]
}

# The parallel resistance that brings a coil of inductance l and own Q qc
# down to the tank Q q at w0. The coil's series loss is taken to its
# parallel form, Rp = w0 l (qc + 1/qc), and the tank's inductance to
# l (1 + 1/qc^2).
proc amires::tank::shunt {side l qc q w0} {
    if {$q >= $qc} {
        error "$side: the tank Q of [format %.3g $q] is not below the drawn coil's own Q of [format %.3g $qc]"
    }
    set coil [expr {$w0 * $l * ($qc + 1.0 / $qc)}]
    set total [expr {$q * $w0 * $l * (1 + 1.0 / ($qc * $qc))}]
    return [expr {1.0 / (1.0 / $total - 1.0 / $coil)}]
}

# THE DEVICES OF A TANK
# From the load's targets and the model of its drawn coils: each side's
# MIM is the tank capacitance less the coil's own capacitance and the
# wiring at its hot end, and each side's rppd brings the coil's Q down to
# the tank's Q.
proc amires::tank::devices {load model width wiring} {
    set w0 [expr {2 * acos(-1) * [dict get $load f0]}]
    set result {}
    foreach side {1 2} name {primary secondary} {
        set l [dict get $model l$side]
        set qc [dict get $model q$side]
        set q [dict get $load Q$side]
        set r [shunt $name $l $qc $q $w0]
        set own [expr {[dict get $model csub$side] / 2.0 + [dict get $wiring C$side]}]
        set c [expr {[dict get $load C$side] - $own}]
        if {$c <= 0} {
            error "$name: the coil's own capacitance and the wiring, [format %.1f [expr {$own * 1e15}]] fF,\
                already exceed the tank's C$side"
        }
        lassign [cmim_strapped $c] cw cl
        set length [rppd_length $r $width]
        dict set result $side [dict create \
            r $r rppd_w $width rppd_l $length rppd_ohm [rppd_ohm $width $length] \
            c $c cmim_w $cw cmim_l $cl cmim_farad [cmim_farad_wl $cw $cl]]
    }
    return $result
}

# The load and the devices of a tank block of the record
proc amires::tank::of {record name} {
    set tank [dict get $record $name]
    set load [dict get $record [dict get $tank load]]
    set model [amires::coil::model $load]
    return [dict create load $load model $model \
        devices [devices $load $model [dict get $tank rppd width] [dict get $tank wiring]]]
}
