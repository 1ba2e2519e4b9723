namespace eval amires::network {}

# ELEMENTS
# The series-loss network of a load. Each tank's loss R = w L / Q, with w
# its own resonance, so that the tank's circuit Q is Q1 or Q2. The split
# 'inductor' puts all of R in series with the inductor, and 'half' puts
# half of it in series with the capacitor.
proc amires::network::elements {load {split inductor}} {
    amires::model::check $load
    set tanks [amires::model::tanks $load]
    dict with load {}
    set r1 [expr {[dict get $tanks w1] * $L1 / $Q1}]
    set r2 [expr {[dict get $tanks w2] * $L2 / $Q2}]
    switch -- $split {
        inductor {set share 1.0}
        half {set share 0.5}
        default {error "unknown split '$split': inductor or half"}
    }
    return [dict create L1 $L1 L2 $L2 M [dict get $tanks M] C1 $C1 C2 $C2 \
        R1L [expr {$share * $r1}] R1C [expr {(1 - $share) * $r1}] \
        R2L [expr {$share * $r2}] R2C [expr {(1 - $share) * $r2}]]
}

# EXACT IMPEDANCES
# |Z11| and |Z21| at w (rad/s). The secondary loop current is
# -jwM I1 / Z2, so the primary's inductor branch is Za + (wM)^2 / Z2 in
# parallel with the C1 branch. Z21 is the voltage of the C2 branch.
proc amires::network::z {elements w} {
    return [impedance {*}[values $elements] $w]
}

proc amires::network::values {elements} {
    set values {}
    foreach key {L1 L2 M C1 C2 R1L R1C R2L R2C} {
        lappend values [dict get $elements $key]
    }
    return $values
}

# The search calls this some million times, so it is written out in
# real and imaginary parts
proc amires::network::impedance {L1 L2 M C1 C2 R1L R1C R2L R2C w} {
    set c1_im [expr {-1.0 / ($w * $C1)}]
    set c2_im [expr {-1.0 / ($w * $C2)}]
    set loop_re [expr {$R2L + $R2C}]
    set loop_im [expr {$w * $L2 + $c2_im}]
    set loop2 [expr {$loop_re * $loop_re + $loop_im * $loop_im}]

    # Primary branch with the reflected (wM)^2 / loop
    set wm2 [expr {($w * $M) * ($w * $M) / $loop2}]
    set eff_re [expr {$R1L + $wm2 * $loop_re}]
    set eff_im [expr {$w * $L1 - $wm2 * $loop_im}]

    set z11 [expr {hypot($eff_re * $R1C - $eff_im * $c1_im, $eff_re * $c1_im + $eff_im * $R1C) \
        / hypot($eff_re + $R1C, $eff_im + $c1_im)}]
    set z21 [expr {$z11 * $w * $M * hypot($R2C, $c2_im) / sqrt($loop2 * ($eff_re * $eff_re + $eff_im * $eff_im))}]
    return [list $z11 $z21]
}

# SPICE DECK
# The network as ngspice elements, 1 A AC into the primary: node p gives
# Z11 and node s gives Z21. scale multiplies every L and C. A branch with
# no loss is wired straight to ground, because a tiny resistor would add
# a root far out that .pz counts.
proc amires::network::deck {elements k {scale 1}} {
    dict with elements {}
    set lines [list "I1 0 p dc 0 ac 1"]
    foreach {name top inductor capacitor} {1 p L1 C1 2 s L2 C2} {
        foreach {kind value loss} [list L [set $inductor] [set R${name}L] C [set $capacitor] [set R${name}C]] {
            set element $kind$name
            if {$loss > 0} {
                set node [string tolower n$element]
                lappend lines [format "%s %s %s %.12g" $element $top $node [expr {$value * $scale}]]
                lappend lines [format "R%s %s 0 %.12g" $element $node $loss]
            } else {
                lappend lines [format "%s %s 0 %.12g" $element $top [expr {$value * $scale}]]
            }
        }
    }
    lappend lines [format "K1 L1 L2 %.12g" $k]
    return [join $lines \n]
}
