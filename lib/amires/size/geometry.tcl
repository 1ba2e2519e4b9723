namespace eval amires::size {
    # Tolerances of the coil model against the targets, iteration counts,
    # and the grids that the record's sizes are rounded to
    variable tolerance {L1 0.03 L2 0.03 k 0.05 L 0.03}
    variable newton_steps 12
    variable diameter_grid 0.01
    variable width_grid 0.01
    variable smallest_diameter 10.0
    variable largest_diameter 400.0
}

# GEOMETRY SEARCH
# The nested transformer in the record's form: a one-turn primary outside
# a spiral secondary, or inside it where the form says so. The primary's
# inner diameter, the secondary's inner diameter and the secondary's width
# are varied by Newton steps on the logarithms of L1, L2 and k, with the
# Jacobian from finite differences, by count. A step whose geometry can't
# be drawn is halved.
proc amires::size::transformer_geometry {form f0 dp ds ws} {
    variable diameter_grid
    variable width_grid
    set snap_d [expr {$diameter_grid * 1e-6}]
    set snap_w [expr {$width_grid * 1e-6}]
    set primary [dict get $form primary]
    set secondary [dict get $form secondary]
    dict set primary turns 1
    dict set primary spacing 0
    dict set primary diameter [expr {round($dp / $snap_d) * $snap_d}]
    dict set secondary width [expr {round($ws / $snap_w) * $snap_w}]
    dict set secondary diameter [expr {round($ds / $snap_d) * $snap_d}]
    set geometry [dict create f0 $f0 primary $primary secondary $secondary underpass [dict get $form underpass]]
    if {[amires::coil::inside $form]} {
        dict set geometry arrangement inside
    }
    return $geometry
}

# The logarithms of the snapped primary and secondary diameters and width
proc amires::size::snapped {form f0 x} {
    set geometry [transformer_geometry $form $f0 {*}[lmap v $x {expr {exp($v)}}]]
    return [list [expr {log([dict get $geometry primary diameter])}] \
        [expr {log([dict get $geometry secondary diameter])}] [expr {log([dict get $geometry secondary width])}]]
}

proc amires::size::transformer_residual {targets geometry} {
    if {[catch {amires::coil::model $geometry} model]} {
        return ""
    }
    set residual {}
    foreach key {L1 L2 k} of {l1 l2 k} {
        lappend residual [expr {log([dict get $model $of] / [dict get $targets $key])}]
    }
    return [list $residual $model]
}

# How far a model is from its targets, in multiples of each tolerance
proc amires::size::miss {targets model keys} {
    variable tolerance
    set worst 0.0
    foreach {key of} $keys {
        set error [expr {abs([dict get $model $of] / [dict get $targets $key] - 1) / [dict get $tolerance $key]}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc amires::size::transformer {form f0 targets {start ""}} {
    variable newton_steps
    variable smallest_diameter
    variable largest_diameter
    set keys {L1 l1 L2 l2 k k}

    # A first guess: xfmr1's first form, a primary of 100 um inner diameter
    # for 225 pH with a secondary of 45% of it, or the given start. With
    # the primary inside, its 10 um ring of 20 um gives 59 pH and the
    # secondary starts 10 um outside it.
    set ws [dict get $form secondary width]
    set dp [expr {100e-6 * [dict get $targets L1] / 225e-12}]
    set ds [expr {0.45 * $dp}]
    if {[amires::coil::inside $form]} {
        set dp [expr {max($smallest_diameter * 1e-6, 20e-6 * ([dict get $targets L1] / 59e-12) ** 1.3)}]
        set ds [expr {$dp + 2 * [dict get $form primary width] + 20e-6}]
    }
    if {$start ne ""} {
        lassign $start dp ds ws
    }
    set x [list [expr {log($dp)}] [expr {log(max($ds, 10e-6))}] [expr {log($ws)}]]
    set low [list [expr {log($smallest_diameter * 1e-6)}] [expr {log($smallest_diameter * 1e-6)}] \
        [expr {log([amires::coil::metal [dict get $form secondary metal] width] * 1e-6)}]]
    set high [list [expr {log($largest_diameter * 1e-6)}] [expr {log($largest_diameter * 1e-6)}] [expr {log(20e-6)}]]

    set best {}
    set evaluations 0
    for {set step 0} {$step < $newton_steps} {incr step} {
        set here [transformer_residual $targets [transformer_geometry $form $f0 {*}[lmap v $x {expr {exp($v)}}]]]
        incr evaluations
        if {$here eq ""} {
            # Grow both coils until the leads have room
            set x [lmap v $x hi $high grow {0.05 0.05 0} {expr {min($hi, $v + $grow)}}]
            continue
        }
        lassign $here residual model
        set score [miss $targets $model $keys]
        if {$best eq "" || $score < [dict get $best score]} {
            set best [dict create score $score model $model geometry \
                [transformer_geometry $form $f0 {*}[lmap v $x {expr {exp($v)}}]]]
        }
        if {$score <= 0.25} {
            break
        }

        # Jacobian by finite differences of 2%, each divided by the step
        # that is left once the geometry is snapped to its grid
        set columns {}
        set drawn 1
        foreach i {0 1 2} {
            set there ""
            foreach sign {1 -1} {
                set moved [lreplace $x $i $i [expr {[lindex $x $i] + $sign * 0.02}]]
                set there [transformer_residual $targets [transformer_geometry $form $f0 {*}[lmap v $moved {expr {exp($v)}}]]]
                incr evaluations
                if {$there ne ""} {
                    break
                }
            }
            set actual [expr {[lindex [snapped $form $f0 $moved] $i] - [lindex [snapped $form $f0 $x] $i]}]
            if {$there eq "" || abs($actual) < 1e-6} {
                set drawn 0
                break
            }
            lappend columns [lmap a [lindex $there 0] b $residual {expr {($a - $b) / $actual}}]
        }
        if {!$drawn} {
            break
        }
        set delta [solve3 $columns [lmap r $residual {expr {-$r}}]]
        if {$delta eq ""} {
            break
        }

        # Damped, held inside the bounds, halved while the geometry can't be drawn
        set scale 1.0
        for {set tries 0} {$tries < 5} {incr tries} {
            set next [lmap v $x d $delta lo $low hi $high {
                expr {min($hi, max($lo, $v + $scale * max(-0.3, min(0.3, $d))))}
            }]
            set trial [transformer_residual $targets [transformer_geometry $form $f0 {*}[lmap v $next {expr {exp($v)}}]]]
            incr evaluations
            if {$trial ne ""} {
                break
            }
            set scale [expr {$scale / 2}]
        }
        set x $next
    }
    if {$best eq "" || [dict get $best score] > 1.0} {
        set closest [expr {$best eq "" ? "none could be drawn" : [described [dict get $best model] $keys]}]
        set name [expr {[amires::coil::inside $form] ? "primary-inside" : "nested"}]
        error "no geometry of the $name form meets L1 [amires::tools::spice [dict get $targets L1]]H,\
            L2 [amires::tools::spice [dict get $targets L2]]H and k [format %.3g [dict get $targets k]] within\
            3%, 3% and 5% after $evaluations evaluations of the coil model; the closest gives $closest"
    }
    dict set best evaluations $evaluations
    return $best
}

proc amires::size::described {model keys} {
    set words {}
    foreach {key of} $keys {
        set value [dict get $model $of]
        lappend words "$key [expr {$key eq {k} ? [format %.3g $value] : "[amires::tools::spice $value]H"}]"
    }
    return [join $words {, }]
}

# Gaussian elimination with partial pivoting; columns is the list of the
# Jacobian's columns. Returns "" when the system is singular.
proc amires::size::solve3 {columns rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend row [lindex $rhs $i]
        lappend rows $row
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $c]) > abs([lindex $rows $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $rows $pivot $c]) < 1e-12} {
            return ""
        }
        set swap [lindex $rows $c]
        lset rows $c [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [expr {[lindex $rows $r $c] / [lindex $rows $c $c]}]
            lset rows $r [lmap a [lindex $rows $r] b [lindex $rows $c] {expr {$a - $factor * $b}}]
        }
    }
    set result {}
    for {set r 0} {$r < $n} {incr r} {
        lappend result [expr {[lindex $rows $r $n] / [lindex $rows $r $r]}]
    }
    return $result
}

# The spiral inductor: its inner diameter is varied by secant steps on
# the logarithm of L, by count
proc amires::size::inductor_geometry {form f0 d} {
    variable diameter_grid
    set snap [expr {$diameter_grid * 1e-6}]
    set coil [dict get $form coil]
    dict set coil diameter [expr {round($d / $snap) * $snap}]
    return [dict create f0 $f0 coil $coil underpass [dict get $form underpass]]
}

proc amires::size::inductor_l {form f0 d} {
    if {[catch {dict get [amires::coil::inductor [inductor_geometry $form $f0 $d]] model} model]} {
        return ""
    }
    return $model
}

proc amires::size::inductor {form f0 target} {
    variable newton_steps
    variable smallest_diameter
    variable largest_diameter
    set low [expr {log($smallest_diameter * 1e-6)}]
    set high [expr {log($largest_diameter * 1e-6)}]
    set x [expr {log(100e-6 * $target / 225e-12)}]
    set x [expr {min($high, max($low, $x))}]
    set best {}
    set evaluations 0
    set previous {}
    for {set step 0} {$step < $newton_steps} {incr step} {
        set model [inductor_l $form $f0 [expr {exp($x)}]]
        incr evaluations
        if {$model eq ""} {
            set x [expr {$x + 0.1}]
            continue
        }
        set residual [expr {log([dict get $model l] / $target)}]
        set score [miss [dict create L $target] $model {L l}]
        if {$best eq "" || $score < [dict get $best score]} {
            set best [dict create score $score model $model geometry [inductor_geometry $form $f0 [expr {exp($x)}]]]
        }
        if {$score <= 0.25} {
            break
        }

        # Secant on log L against log d, starting from L near d
        set slope 1.0
        if {$previous ne ""} {
            lassign $previous x0 r0
            if {abs($x - $x0) > 1e-9 && abs($residual - $r0) > 1e-9} {
                set slope [expr {($residual - $r0) / ($x - $x0)}]
            }
        }
        set previous [list $x $residual]
        set x [expr {min($high, max($low, $x - max(-0.5, min(0.5, $residual / max($slope, 0.2)))))}]
    }
    if {$best eq "" || [dict get $best score] > 1.0} {
        set closest [expr {$best eq "" ? "none could be drawn" : "[amires::tools::spice [dict get $best model l]]H"}]
        error "no spiral of [dict get $form coil turns] turns meets L [amires::tools::spice $target]H within 3%\
            after $evaluations evaluations of the coil model; the closest gives $closest"
    }
    dict set best evaluations $evaluations
    return $best
}
