namespace eval amires::size {
    # Capacitance on which the stagger search scales every load, F
    variable c_ref 100e-15
    # Stagger grid: resonances from 0.85 to 1.15 of the band's centre, and
    # the stage-3 tank Q
    variable stagger_span 0.15
    variable stagger_step 0.5e9
    variable fine_step 0.125e9
    variable q3_grid {2 2.5 3 3.5 4 4.5 5}
    variable band_step 0.25e9
}

# LOAD SHAPES
# |Z| of a Z11 load at f for a tank of c_ref tuned to f0, so that its
# scale falls as 1 / f0, and of the stage-3 tank relative to its stated
# resistance
proc amires::size::z11_values {f0 k q1 q2} {
    variable c_ref
    set l [expr {1.0 / ([w $f0] ** 2 * $c_ref)}]
    return [amires::network::values [amires::network::elements \
        [dict create L1 $l L2 $l C1 $c_ref C2 $c_ref k $k Q1 $q1 Q2 $q2]]]
}

proc amires::size::z11_at {values f} {
    return [lindex [amires::network::impedance {*}$values [w $f]] 0]
}

proc amires::size::rlc_at {f0 q f} {
    set x [expr {$f / $f0 - $f0 / $f}]
    return [expr {1.0 / hypot(1.0, $q * $x)}]
}

# STAGGER TUNING
# The product of the three loads' |Z|: its least value over the band, its
# ripple (largest over least) over the ripple band, and its droop (peak
# over least on the band), the peak taken over a wider sweep
proc amires::size::frequencies {low high {edges {}}} {
    variable band_step
    set result $edges
    set n [expr {int(round(($high - $low) / $band_step))}]
    for {set i 0} {$i <= $n} {incr i} {
        lappend result [expr {$low + $i * $band_step}]
    }
    return [lsort -real -unique $result]
}

proc amires::size::cascade {loads band ripple_band f1 f2 f3 q3} {
    return [dict remove [stagger_grid $loads $band $ripple_band Inf $f1 $f2 $f3 $q3] points]
}

# Resonances of the three loads and the stage-3 Q for the largest least
# gain over the band, with the ripple within target and the band inside
# the -3 dB edges: a coarse grid, then a fine one about its best, by count.
# q3 is the stage-3 Q where the record gives it, or "" to choose it from
# the grid.
proc amires::size::stagger {loads band ripple_band target {q3 ""}} {
    variable stagger_span
    variable stagger_step
    variable fine_step
    variable q3_grid
    set q3s [expr {$q3 ne "" ? [list $q3] : $q3_grid}]
    lassign $band low high
    set centre [expr {($low + $high) / 2.0}]
    set grid {}
    set n [expr {int(round($stagger_span * $centre / $stagger_step))}]
    for {set i -$n} {$i <= $n} {incr i} {
        lappend grid [expr {$centre + $i * $stagger_step}]
    }
    set best [stagger_grid $loads $band $ripple_band $target $grid $grid $grid $q3s]
    if {$best eq ""} {
        error "no stagger tuning of the three loads keeps the ripple within $target dB over\
            [format %.2f [expr {[lindex $ripple_band 0] / 1e9}]] to [format %.2f [expr {[lindex $ripple_band 1] / 1e9}]] GHz\
            with the band inside the -3 dB edges"
    }
    set axes {}
    foreach key {f1 f2 f3} {
        set around {}
        for {set i -4} {$i <= 4} {incr i} {
            lappend around [expr {[dict get $best $key] + $i * $fine_step}]
        }
        lappend axes $around
    }
    set q3 [dict get $best q3]
    set q3s [lsort -unique -real [lmap q [list [expr {$q3 - 0.25}] $q3 [expr {$q3 + 0.25}]] {
        expr {min(max($q, [lindex $q3s 0]), [lindex $q3s end])}
    }]]
    set fine [stagger_grid $loads $band $ripple_band $target {*}$axes $q3s]
    return $fine
}

proc amires::size::stagger_grid {loads band ripple_band target f1s f2s f3s q3s} {
    lassign $band low high
    lassign $ripple_band rlow rhigh
    if {!($low < $high && $rlow < $rhigh && $rlow >= $low && $rhigh <= $high)} {
        error "the ripple band must lie inside the band, each from low to high"
    }
    set wide [frequencies [expr {$low * 0.8}] [expr {$high * 1.2}] [list $low $high $rlow $rhigh]]

    # Each load's |Z| on the sweep, once per resonance
    foreach {name fs} [list 1 $f1s 2 $f2s] {
        foreach f0 $fs {
            set values [z11_values $f0 [dict get $loads $name k] [dict get $loads $name Q1] [dict get $loads $name Q2]]
            set curve($name,$f0) [lmap f $wide {z11_at $values $f}]
        }
    }
    foreach f0 $f3s {
        foreach q3 $q3s {
            set curve(3,$f0,$q3) [lmap f $wide {rlc_at $f0 $q3 $f}]
        }
    }
    set on_band [lmap f $wide {expr {$f >= $low && $f <= $high}}]
    set on_ripple [lmap f $wide {expr {$f >= $rlow && $f <= $rhigh}}]

    set best {}
    set count 0
    foreach f1 $f1s {
        foreach f2 $f2s {
            set pair [lmap a $curve(1,$f1) b $curve(2,$f2) {expr {$a * $b}}]
            foreach f3 $f3s {
                foreach q3 $q3s {
                    incr count
                    set least Inf
                    set low_ripple Inf
                    set high_ripple 0.0
                    set peak 0.0
                    foreach g $pair c $curve(3,$f3,$q3) band $on_band keep $on_ripple {
                        set g [expr {$g * $c}]
                        if {$g > $peak} {
                            set peak $g
                        }
                        if {$band && $g < $least} {
                            set least $g
                        }
                        if {$keep} {
                            if {$g < $low_ripple} {
                                set low_ripple $g
                            }
                            if {$g > $high_ripple} {
                                set high_ripple $g
                            }
                        }
                    }
                    set ripple [expr {20 * log10($high_ripple / $low_ripple)}]
                    set droop [expr {20 * log10($peak / $least)}]
                    if {$target ne "Inf" && ($ripple > $target || $droop > 3.0)} {
                        continue
                    }
                    if {$best eq "" || $least > [dict get $best least]} {
                        set best [dict create f1 $f1 f2 $f2 f3 $f3 q3 $q3 least $least ripple $ripple droop $droop]
                    }
                }
            }
        }
    }
    if {$best ne ""} {
        dict set best points $count
    }
    return $best
}
