namespace eval amires::model {
    # Keys of a load, all in SI units
    variable keys {L1 L2 C1 C2 k Q1 Q2}
}

# COUPLING
# The first reference prints k = M / (L1 L2), which is not dimensionless.
# The coupling factor is k = M / sqrt(L1 L2).
proc amires::model::mutual {k L1 L2} {
    return [expr {$k * sqrt($L1 * $L2)}]
}

proc amires::model::coupling {M L1 L2} {
    return [expr {$M / sqrt($L1 * $L2)}]
}

# A load is a dict of L1 L2 C1 C2 k Q1 Q2. A missing, extra or
# non-numeric key, a size that is not positive or a k outside (0, 1) is an
# error that names the key.
proc amires::model::check {load} {
    variable keys
    if {[catch {dict size $load}]} {
        error "a load must be a dict of [join $keys {, }]"
    }
    foreach key $keys {
        if {![dict exists $load $key]} {
            error "the load has no $key"
        }
        set value [dict get $load $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$key of the load is not a number: '$value'"
        }
        if {$value <= 0} {
            error "$key of the load must be positive: $value"
        }
    }
    foreach key [dict keys $load] {
        if {$key ni $keys} {
            error "the load has an unknown key $key"
        }
    }
    if {[dict get $load k] >= 1} {
        error "k of the load must be below 1: [dict get $load k]"
    }
    return $load
}

# TANKS (1)
proc amires::model::tanks {load} {
    dict with load {}
    set w1 [expr {1.0 / sqrt($L1 * $C1)}]
    set w2 [expr {1.0 / sqrt($L2 * $C2)}]
    return [dict create w1 $w1 w2 $w2 xi [expr {($w1 / $w2) ** 2}] M [mutual $k $L1 $L2]]
}

# POLES (3) AND (4)
# p1 is the lower pole. (3) holds for xi = 1 only.
proc amires::model::pole_q {load} {
    dict with load {}
    set series [expr {2.0 * $Q1 * $Q2 / ($Q1 + $Q2)}]
    return [dict create Qp1 [expr {$series * sqrt(1 + $k)}] Qp2 [expr {$series * sqrt(1 - $k)}]]
}

proc amires::model::poles {load} {
    dict with load {}
    set xi [dict get [tanks $load] xi]
    set w2 [dict get [tanks $load] w2]
    set root [expr {sqrt((1 + $xi) ** 2 - 4 * $xi * (1 - $k * $k))}]
    set wp1 [expr {$w2 * sqrt((1 + $xi - $root) / (2 * (1 - $k * $k)))}]
    set wp2 [expr {$w2 * sqrt((1 + $xi + $root) / (2 * (1 - $k * $k)))}]
    return [dict create wp1 $wp1 wp2 $wp2]
}

# COMPLEX ZERO (5)
proc amires::model::zero {load} {
    dict with load {}
    set w2 [dict get [tanks $load] w2]
    return [dict create wz2 [expr {$w2 / sqrt(1 - $k * $k)}] \
        Qz2 [expr {$Q1 * $Q2 * sqrt(1 - $k * $k) / ($Q1 + $k * $k * $Q2)}]]
}

# POLE-ZERO FORM (2)
# |Z11(jw)| and |Z21(jw)| of (2) with the roots of (3) to (5)
proc amires::model::form {load w} {
    set roots [dict merge [pole_q $load] [poles $load] [zero $load]]
    dict with roots {}
    set L1 [dict get $load L1]
    set M [dict get [tanks $load] M]
    set d1 [quadratic $w $wp1 $Qp1]
    set d2 [quadratic $w $wp2 $Qp2]
    set n [quadratic $w $wz2 $Qz2]
    return [list [expr {$w * $L1 * $n / ($d1 * $d2)}] [expr {$w * $M / ($d1 * $d2)}]]
}

# |s^2/w0^2 + s/(Q w0) + 1| at s = jw
proc amires::model::quadratic {w w0 q} {
    set x [expr {$w / $w0}]
    return [expr {hypot(1 - $x * $x, $x / $q)}]
}

# PEAKS AND DIP (6) TO (8)
# (6) and (7) assume xi = 1. G3 of Z21 in the copied (7) names Q_{5,1},
# which is read as Qp1, as in G3 of Z11.
proc amires::model::gains {load} {
    set values [dict merge [pole_q $load] [poles $load] [zero $load]]
    dict with values {}
    dict with load {}
    set M [mutual $k $L1 $L2]
    set k2 [expr {$k * $k}]
    set spread1 [expr {1 + (1 - $k2) / (4 * $k2 * $Qp2 ** 2)}]
    set spread3 [expr {1 + (1 - $k2) / (4 * $k2 * $Qp1 ** 2)}]
    set g1_z11 [expr {$Qp1 * $wp1 * $L1 * (1 + $k) / 2 \
        * sqrt(1 + (1 - $k) / ($k2 * $Qz2 ** 2)) / sqrt($spread1)}]
    set g3_z11 [expr {$Qp2 * $wp2 * $L1 * (1 - $k) / 2 \
        * sqrt(1 + (1 + $k) / ($k2 * $Qz2 ** 2)) / sqrt($spread3)}]
    set g1_z21 [expr {$Qp1 * $wp1 * $M * (1 + $k) / (2 * $k) / sqrt($spread1)}]
    set g3_z21 [expr {$Qp2 * $wp2 * $M * (1 - $k) / (2 * $k) / sqrt($spread3)}]
    return [dict create G1_Z11 $g1_z11 G3_Z11 $g3_z11 G2_Z11 [g2 $load] G1_Z21 $g1_z21 G3_Z21 $g3_z21]
}

# The printed (8) lacks 1/k^2. G2 is |Z11| of (2) at wz2, with the roots of
# (3) to (5). At xi = 1 this is
#   G2 = wz2 L1 (1 - k^2) / (k^2 Qz2) (1 + (1 - k) / (k^2 Qp1^2))^-1/2 (1 + (1 + k) / (k^2 Qp2^2))^-1/2
# which is the printed (8) times 1 / (k^2 sqrt(1 + k)).
proc amires::model::g2 {load} {
    return [lindex [form $load [dict get [zero $load] wz2]] 0]
}

proc amires::model::g2_closed {load} {
    set values [dict merge [pole_q $load] [zero $load]]
    dict with values {}
    dict with load {}
    set k2 [expr {$k * $k}]
    return [expr {$wz2 * $L1 * (1 - $k2) / ($k2 * $Qz2) \
        / sqrt(1 + (1 - $k) / ($k2 * $Qp1 ** 2)) / sqrt(1 + (1 + $k) / ($k2 * $Qp2 ** 2))}]
}

# Every figure of the model
proc amires::model::all {load} {
    check $load
    return [dict merge [tanks $load] [pole_q $load] [poles $load] [zero $load] [gains $load]]
}
