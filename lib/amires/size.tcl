namespace eval amires::size {
    # k grid of the engine's search for the Z11 loads
    variable k_low 0.10
    variable k_high 0.30
    # Capacitance on which the stagger search scales every load, F
    variable c_ref 100e-15
    # Stagger grid: resonances from 0.85 to 1.15 of the band's centre, and
    # the stage-3 tank Q
    variable stagger_span 0.15
    variable stagger_step 0.5e9
    variable fine_step 0.125e9
    variable q3_grid {2 2.5 3 3.5 4 4.5 5}
    variable band_step 0.25e9
    # Geometry search: tolerances of the coil model against the targets,
    # iteration counts, and the grids that the record's sizes are rounded to
    variable tolerance {L1 0.03 L2 0.03 k 0.05 L 0.03}
    variable newton_steps 12
    variable capacitance_rounds 8
    variable passes 3
    variable corrections 2
    variable diameter_grid 0.01
    variable width_grid 0.01
    variable smallest_diameter 10.0
    variable largest_diameter 400.0
    # Port impedance of RFIN and RFOUT, ohm
    variable port 50.0
}

proc amires::size::w {f} {
    return [expr {2 * acos(-1) * $f}]
}

# BANK
# Share of a tank's capacitance that a binary 4-bit bank of MIM units
# holds at code 8, so that code 15 lowers and code 0 raises the resonance
# by at least range with ideal switches, also where the MIM corner scales
# the units by factor (below 1). The rest of the tank is taken as not
# scaling, which is the harder case. Bisection on the unit, by count.
proc amires::size::bank_share {range {factor 1.0}} {
    set down [expr {1.0 / (1 - $range) ** 2}]
    set up [expr {1.0 / (1 + $range) ** 2}]
    set low 0.0
    set high [expr {1.0 / 8}]
    for {set step 0} {$step < 60} {incr step} {
        set unit [expr {($low + $high) / 2}]
        set rest [expr {1 - 8 * $unit}]
        set c8 [expr {$rest + 8 * $unit * $factor}]
        set ok [expr {($rest + 15 * $unit * $factor) / $c8 >= $down && $rest / $c8 <= $up}]
        if {$ok} {
            set high $unit
        } else {
            set low $unit
        }
    }
    return [expr {8 * $high}]
}

# The factor by which each of the kit's MIM corners scales a cap_cmim:
# one AC run of a 10 um MIM at each cap corner
proc amires::size::mim_factors {folder} {
    set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set values {}
    foreach corner {typ bcs wcs} {
        set result [amires::tools::ngspice [file join $folder mim-$corner] "* amires size: a cap_cmim at cap_$corner
.lib $models/cornerCAP.lib cap_$corner
X1 a 0 cap_cmim w=10u l=10u
V1 a 0 dc 0 ac 1
.control
ac lin 1 30g 30g
let c = -imag(i(V1)) / (2 * pi * 30e9)
print c
.endc
.end
"]
        if {![dict exists $result c] || [dict get $result c] <= 0} {
            error "ngspice printed no capacitance of the MIM at cap_$corner"
        }
        dict set values $corner [dict get $result c]
    }
    return [dict map {corner c} $values {expr {$c / [dict get $values typ]}}]
}

# THE ENGINE'S CHOICE FOR A Z11 LOAD
# k and Q2 of the largest GBW of Z11 within the ripple limit, at xi = 1.
# The shape of Z11 in f / f0 depends on k, Q1, Q2 and xi alone, so the
# search runs on one reference load.
proc amires::size::engine {q1 limit} {
    variable k_low
    variable k_high
    set ks [lmap k [amires::search::k_grid] {expr {$k >= $k_low - 1e-9 && $k <= $k_high + 1e-9 ? $k : [continue]}}]
    set base [dict create L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 Q1 $q1]
    set result [amires::search::run $base $ks $limit]
    set best [dict get $result best Z11]
    return [dict create k [dict get $best k] Q2 [dict get $best Q2] xi 1.0 \
        ripple [dict get $best ripple_db] points [dict get $result points]]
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
# the -3 dB edges: a coarse grid, then a fine one about its best, by count
proc amires::size::stagger {loads band ripple_band target} {
    variable stagger_span
    variable stagger_step
    variable fine_step
    variable q3_grid
    lassign $band low high
    set centre [expr {($low + $high) / 2.0}]
    set grid {}
    set n [expr {int(round($stagger_span * $centre / $stagger_step))}]
    for {set i -$n} {$i <= $n} {incr i} {
        lappend grid [expr {$centre + $i * $stagger_step}]
    }
    set best [stagger_grid $loads $band $ripple_band $target $grid $grid $grid $q3_grid]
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
        expr {min(max($q, [lindex $q3_grid 0]), [lindex $q3_grid end])}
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

# CORNERS OF THE SPECIFICATION
# The [[corner]] tables of the locked limits file: name, vdd, temp, the
# res, cap and hbt corners (typ where a table names none) and
# metal_resistance
proc amires::size::corners {path} {
    if {![file readable $path]} {
        error "$path: cannot read the corners"
    }
    set corners {}
    set current ""
    set number 0
    foreach line [split [amires::tools::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [dict create res typ cap typ hbt typ]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current ""
            continue
        }
        if {$current eq "" || $line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^(name|process|res|cap|hbt)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(vdd|temp)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set current $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*metal_resistance\s*=\s*(\S+?)\s*\}$} $line -> value]
                && [string is double -strict $value]} {
            dict set current metal_resistance $value
        } else {
            error "$path: line $number of a corner is not understood: $line"
        }
    }
    if {$current ne ""} {
        lappend corners $current
    }
    set result {}
    foreach corner $corners {
        foreach key {name vdd temp metal_resistance} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {[dict exists $result [dict get $corner name]]} {
            error "$path: the corner [dict get $corner name] is named twice"
        }
        dict set result [dict get $corner name] $corner
    }
    return $result
}

# DEVICES OF THE STAGES
# One admittance run per stage, at the stage's current, at one corner
proc amires::size::devices {record folder {corner ""}} {
    set result {}
    foreach stage {1 2 3} {
        set block [dict get $record stage$stage]
        set vcc [dict get $record lna vcc]
        set hbt typ
        set temp 27
        if {$corner ne ""} {
            set vcc [dict get $corner vdd]
            set hbt [dict get $corner hbt]
            set temp [dict get $corner temp]
        }
        dict set result $stage [amires::device::run [file join $folder stage$stage] \
            [dict get $block ic] [dict get $block nx] $vcc $hbt $temp]
    }
    return $result
}

# GEOMETRY SEARCH
# The nested transformer in the record's form: a one-turn primary outside
# a spiral secondary. The primary's inner diameter, the secondary's inner
# diameter and the secondary's width are varied by Newton steps on the
# logarithms of L1, L2 and k, with the Jacobian from finite differences,
# by count. A step whose geometry can't be drawn is halved.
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
    return [dict create f0 $f0 primary $primary secondary $secondary underpass [dict get $form underpass]]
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
    # for 225 pH with a secondary of 45% of it, or the given start
    set ws [dict get $form secondary width]
    set dp [expr {100e-6 * [dict get $targets L1] / 225e-12}]
    set ds [expr {0.45 * $dp}]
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
        error "no geometry of the nested form meets L1 [amires::tools::spice [dict get $targets L1]]H,\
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

# LOADS
# Conductance of the rppd that brings a coil of own Q qc to the tank Q q
# at w, with the devices' conductance g already across the tank. The
# coil's series loss is taken to its parallel form, w l (qc + 1/qc), and
# the tank's inductance to l (1 + 1/qc^2).
proc amires::size::rppd_conductance {name l qc q w g} {
    set total [expr {1.0 / ($q * $w * $l * (1 + 1.0 / ($qc * $qc)))}]
    set coil [expr {1.0 / ($w * $l * ($qc + 1.0 / $qc))}]
    set rest [expr {$total - $coil - $g}]
    if {$rest <= 0} {
        set reached [expr {1.0 / ($w * $l * (1 + 1.0 / ($qc * $qc)) * ($coil + $g))}]
        error "$name: the coil and the devices alone bring the tank to Q = [format %.3g $reached],\
            below the target of [format %.3g $q]"
    }
    return $rest
}

# The capacitances of one side: the tank's total, which tunes the coil's
# parallel inductance l (1 + 1/qc^2) to w, the bank at code 8 and the MIM
# that is left. extra is fixed capacitance of another part at the hot end
# (the output match's). A side whose MIM falls under the margin is an
# error.
proc amires::size::side {name w l qc device gdevice coil wiring share margin rppd {extra 0.0}} {
    set total [expr {1.0 / ($w * $w * $l * (1 + 1.0 / ($qc * $qc)))}]
    set bank [expr {$share * $total}]
    set fixed [expr {$device + $wiring + $coil + $extra}]
    set mim [expr {$total - $fixed - $bank}]
    if {$mim < $margin * $total} {
        set parts [expr {$extra > 0 ? "the devices, the wiring, the coil and the output match" : "the devices, the wiring and the coil"}]
        error "$name: $parts take [format %.1f [expr {$fixed * 1e15}]] fF\
            of the tank's [format %.1f [expr {$total * 1e15}]] fF, which leaves [format %.1f [expr {$mim * 1e15}]] fF\
            after the bank of [format %.1f [expr {$bank * 1e15}]] fF, less than the margin"
    }
    return [dict create total $total device $device gdevice $gdevice coil $coil wiring $wiring bank $bank mim $mim \
        rppd [expr {$rppd > 0 ? 1.0 / $rppd : 0.0}]]
}

# The tank capacitance to aim at: the fixed part over what the bank and
# the margin leave, with room for the geometry search's tolerance in L
proc amires::size::aim {fixed share margin} {
    variable tolerance
    return [expr {$fixed / (1 - $share - $margin) * (1 + [dict get $tolerance L1])}]
}

# NODE ADMITTANCES OF A SIZED LOAD
# Complex admittance at the hot end of the primary (or of the inductor) at
# f: each coil is its inductance with the series R of its own Q at f0, and
# each side holds its whole capacitance and the parallel conductance of
# the rppd, the devices and the output match
proc amires::size::parallel_g {side} {
    set g [dict get $side gdevice]
    if {[dict get $side rppd] > 0} {
        set g [expr {$g + 1.0 / [dict get $side rppd]}]
    }
    if {[dict exists $side output]} {
        set g [expr {$g + 1.0 / [dict get $side output]}]
    }
    return $g
}

proc amires::size::node_y {load f} {
    set w [w $f]
    set w0 [w [dict get $load f0]]
    set side1 [dict get $load side1]
    set shunt1 [list [parallel_g $side1] [expr {$w * [dict get $side1 total]}]]
    if {[dict get $load kind] eq "inductor"} {
        set l [dict get $load L]
        set coil [list [expr {$w0 * $l / [dict get $load found model q]}] [expr {$w * $l}]]
        return [amires::device::add [amires::device::div {1.0 0.0} $coil] $shunt1]
    }
    set model [dict get $load found model]
    set side2 [dict get $load side2]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]
    set coil1 [list [expr {$w0 * $l1 / [dict get $model q1]}] [expr {$w * $l1}]]
    set coil2 [list [expr {$w0 * $l2 / [dict get $model q2]}] [expr {$w * $l2}]]
    set shunt2 [list [parallel_g $side2] [expr {$w * [dict get $side2 total]}]]
    set loop [amires::device::add $coil2 [amires::device::div {1.0 0.0} $shunt2]]
    set wm [expr {$w * [dict get $model m]}]
    set branch [amires::device::add $coil1 [amires::device::div [list [expr {$wm * $wm}] 0.0] $loop]]
    return [amires::device::add [amires::device::div {1.0 0.0} $branch] $shunt1]
}

# The base side of the stage that drives a sized load, at f: its collector
# node as seen from the base is Y22 and the load, that is the node less
# the collector part that the load was sized with
proc amires::size::base_side {admittance load f} {
    set parts [dict get $load parts]
    set collector [list [dict get $parts gout] [expr {[w $f] * [dict get $parts cout]}]]
    set y22 [dict get [amires::device::at $admittance $f] y22]
    set node [amires::device::add [amires::device::sub [node_y $load $f] $collector] $y22]
    return [amires::device::base $admittance $f $node]
}

proc amires::size::load_z {load f} {
    lassign [node_y $load $f] g b
    return [expr {1.0 / hypot($g, $b)}]
}

# THE STAGES
# The stage-3 tank has the record's resistance at resonance, so its
# capacitance is Q / (w rtank); the output match takes its share of the
# tank's conductance and the rppd the rest. ysource is the admittance that
# drives stage 3's base, {} for AC ground.
proc amires::size::stage3 {record admittance f0 q share ysource} {
    set block [dict get $record stage3]
    set margin [dict get $record lna bank margin]
    set form [dict get $record geometry inductor]
    set w0 [w $f0]
    set parts [hot_end $admittance 3 $f0 $ysource {}]
    set cdevice [dict get $parts cout]
    set gdevice [dict get $parts gout]
    set wiring [dict get $block wiring C1]
    set total [expr {$q / ($w0 * [dict get $block rtank])}]
    set target [expr {1.0 / ($w0 ** 2 * $total)}]
    set found [inductor $form $f0 $target]
    set model [dict get $found model]
    set l [dict get $model l]
    set qc [dict get $model q]
    set tank [expr {1.0 / ($q * $w0 * $l * (1 + 1.0 / $qc ** 2))}]
    set output [expr {[dict get $block output] * $tank}]
    set match [output_match [expr {1.0 / $output}] $w0]
    set g [rppd_conductance "stage 3" $l $qc $q $w0 [expr {$gdevice + $output}]]
    set side1 [side "stage 3" $w0 $l $qc $cdevice $gdevice [expr {[dict get $model csub] / 2.0}] $wiring $share \
        $margin $g [dict get $match parallel]]
    dict set side1 output [expr {1.0 / $output}]
    dict set side1 match [dict get $match series]
    return [dict create kind inductor name [dict get $block load] f0 $f0 L $l Q $q C [dict get $side1 total] \
        target $target found $found side1 $side1 parts $parts]
}

# The output L-match at w0: a series MIM into the 50 ohm port, which the
# collector sees as r in parallel with a capacitance that the tank absorbs
proc amires::size::output_match {r w0} {
    variable port
    if {$r <= $port} {
        error "the output match must present [format %.1f $r] ohm, which a series capacitor into $port ohm can't"
    }
    set q [expr {sqrt($r / $port - 1)}]
    set series [expr {1.0 / ($w0 * $port * $q)}]
    return [dict create q $q series $series parallel [expr {$series * $q * $q / (1 + $q * $q)}]]
}

# The input's coils before the match is sized: Le at the middle of the
# record's range, for the bias search, and no match. Le's DC resistance is
# under 0.5 ohm, so the bias hardly depends on which Le is kept.
proc amires::size::first_input {record} {
    set input [dict get $record input]
    set f0 [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]
    set values [amires::match::le_values $input]
    set found [inductor [amires::match::form $input] $f0 [lindex $values [expr {[llength $values] / 2}]]]
    set coil [dict create f0 $f0 L [dict get $found model l] found $found]
    return [dict create le $coil lg $coil match {cin 0 cbase 0}]
}

# The input's coils and MIMs as the match sizing chose them
proc amires::size::sized_input {match} {
    set f0 [dict get $match f0]
    set chosen [dict get $match chosen]
    set le [dict get $chosen le]
    set lg [dict get $match lg]
    return [dict create le [dict create f0 $f0 L [dict get $le model l] found $le] \
        lg [dict create f0 $f0 L [dict get $lg model l] found $lg] \
        match [dict create cin [dict get $chosen cin] cbase [dict get $chosen cbase]]]
}

# The devices at the primary's hot end of load n at f: the collector of
# stage n driven from ysource, and the base of stage n + 1 on its sized
# load next ({} for stage 3)
proc amires::size::hot_end {admittance n f ysource next} {
    lassign [collector_of [dict get $admittance $n] $f $ysource] cout gout
    lassign {0.0 0.0} cin gin
    if {$next ne ""} {
        lassign [base_side [dict get $admittance [expr {$n + 1}]] $next $f] cin gin
    }
    return [dict create cout $cout gout $gout cin $cin gin $gin]
}

proc amires::size::collector_of {admittance f ysource} {
    if {$ysource eq ""} {
        return [amires::device::collector_shorted $admittance $f]
    }
    return [amires::device::collector $admittance $f $ysource]
}

# A Z11 load of stage n, with stage n + 1 and its sized load after it.
# The coil's own capacitance depends on the drawing, so the tank is sized
# again until it moves by less than 0.05 fF, by count.
proc amires::size::stage_z11 {record admittance n f0 engine next share ysource} {
    variable capacitance_rounds
    set block [dict get $record stage$n]
    set margin [dict get $record lna bank margin]
    set form [dict get $record geometry transformer]
    set w0 [w $f0]
    set parts [hot_end $admittance $n $f0 $ysource $next]
    set cdevice [expr {[dict get $parts cout] + [dict get $parts cin]}]
    set gdevice [expr {[dict get $parts gout] + [dict get $parts gin]}]
    set k [dict get $engine k]
    set q1 [dict get $block Q1]
    set q2 [dict get $engine Q2]
    set wiring1 [dict get $block wiring C1]
    set wiring2 [dict get $block wiring C2]

    # A first guess of the primary's own capacitance: xfmr1's first drawing
    set coil1 16e-15
    set start ""
    for {set round 0} {$round < $capacitance_rounds} {incr round} {
        set total [aim [expr {$cdevice + $wiring1 + $coil1}] $share $margin]
        set targets [dict create L1 [expr {1.0 / ($w0 ** 2 * $total)}] k $k]
        dict set targets L2 [expr {[dict get $record geometry transformer ratio] * [dict get $targets L1]}]
        set found [transformer $form $f0 $targets $start]
        set start [lmap part {primary secondary secondary} key {diameter diameter width} {
            dict get $found geometry $part $key
        }]
        set drawn [expr {[dict get $found model csub1] / 2.0}]
        if {abs($drawn - $coil1) < 0.05e-15} {
            break
        }
        set coil1 $drawn
    }
    set model [dict get $found model]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]
    set q1c [dict get $model q1]
    set q2c [dict get $model q2]
    set g1 [rppd_conductance "stage $n primary" $l1 $q1c $q1 $w0 $gdevice]
    set g2 [rppd_conductance "stage $n secondary" $l2 $q2c $q2 $w0 0.0]
    set side1 [side "stage $n primary" $w0 $l1 $q1c $cdevice $gdevice [expr {[dict get $model csub1] / 2.0}] \
        $wiring1 $share $margin $g1]
    set side2 [side "stage $n secondary" $w0 $l2 $q2c 0.0 0.0 [expr {[dict get $model csub2] / 2.0}] \
        $wiring2 $share $margin $g2]
    return [dict create kind z11 name [dict get $block load] f0 $f0 L1 $l1 L2 $l2 k [dict get $model k] \
        Q1 $q1 Q2 $q2 C1 [dict get $side1 total] C2 [dict get $side2 total] targets $targets found $found \
        side1 $side1 side2 $side2 parts $parts]
}

# The admittance that drives the base of stage n at f: the node of load
# n - 1 without stage n's own base part. Stage 1's base is taken at AC
# ground ({}), because the input match that drives it is not sized here.
proc amires::size::source_of {record loads n f} {
    if {$n == 1} {
        return {}
    }
    set load [dict get $loads [expr {$n - 1}]]
    set parts [dict get $load parts]
    set base [list [dict get $parts gin] [expr {[w $f] * [dict get $parts cin]}]]
    return [amires::device::sub [node_y $load $f] $base]
}

# THE WHOLE SIZING
# The devices at typ, the engine's k and Q2 of each Z11 load, the stagger,
# then the loads from the output back, because each load's capacitance
# holds the Miller part of the stage after it. Each stage's collector side
# depends on the load before it, so the loads are sized again with the
# sources of the last pass, a fixed number of times.
proc amires::size::loads {record admittance loads f0s q3 share} {
    variable passes
    set sized {}
    set sources [dict create 1 [source_of $record {} 1 [dict get $f0s 1]] 2 {} 3 {}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$pass} {
            foreach n {2 3} {
                dict set sources $n [source_of $record $sized $n [dict get $f0s $n]]
            }
        }
        dict set sized 3 [stage3 $record $admittance [dict get $f0s 3] $q3 $share [dict get $sources 3]]
        foreach n {2 1} {
            dict set sized $n [stage_z11 $record $admittance $n [dict get $f0s $n] [dict get $loads $n] \
                [dict get $sized [expr {$n + 1}]] $share [dict get $sources $n]]
        }
    }
    return [dict create sources $sources load1 [dict get $sized 1] load2 [dict get $sized 2] load3 [dict get $sized 3]]
}

# The loads are sized on the admittance of each device at one frequency,
# while the Miller parts change over the band, so the chain of the three
# stages at typ lands off the band. Its band's centre (the geometric mean
# of its -3 dB edges) is brought to the record's by scaling every f0, a
# fixed number of times.
proc amires::size::run {record folder typ} {
    variable corrections
    set admittance [devices $record [file join $folder typ]]
    set mim [mim_factors $folder]
    set share [bank_share [dict get $record lna bank range] [tcl::mathfunc::min {*}[dict values $mim]]]
    set engines {}
    set loads {}
    foreach n {1 2} {
        set q1 [dict get $record stage$n Q1]
        if {![dict exists $engines $q1]} {
            dict set engines $q1 [engine $q1 [dict get $record lna ripple target]]
        }
        dict set loads $n [dict merge [dict get $engines $q1] [dict create Q1 $q1]]
    }
    set band [list [dict get $record lna band low] [dict get $record lna band high]]
    set ripple_band [list [dict get $record lna ripple low] [dict get $record lna ripple high]]
    set stagger [stagger $loads $band $ripple_band [dict get $record lna ripple target]]
    set f0s [dict create 1 [dict get $stagger f1] 2 [dict get $stagger f2] 3 [dict get $stagger f3]]
    set centre [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]

    set scale 1.0
    set steps {}
    for {set correction 0} {$correction <= $corrections} {incr correction} {
        set result [dict merge [loads $record $admittance $loads $f0s [dict get $stagger q3] $share] \
            [dict create admittance $admittance mim $mim]]
        set chain [chain_figures $result $admittance $typ [file join $folder chain-sizing-$correction] $ripple_band]
        set ratio [expr {$centre / sqrt([dict get $chain low] * [dict get $chain high])}]
        lappend steps [dict create scale $scale chain $chain]
        if {$correction == $corrections || abs($ratio - 1) < 0.002} {
            break
        }
        set scale [expr {$scale * $ratio}]
        set f0s [dict map {n f} $f0s {expr {$f * $ratio}}]
    }
    set input [first_input $record]
    set le [dict merge [dict get $input le found geometry] [dict create L [dict get $input le L]]]
    set bias [amires::lna::bias_search [dict merge $record [dict create le $le]] \
        $folder]
    return [dict merge $result [dict create engines $engines loads $loads stagger $stagger share $share \
        corrections $steps input $input bias $bias]]
}

# THE SIZED RECORD
# The design record's text without its comments, then the sized blocks.
# Numbers carry six digits and the record names no run, so that the same
# design record always gives the same file.
proc amires::size::number {value} {
    return [format %.6g $value]
}

proc amires::size::coil_text {coil} {
    set words {}
    foreach key {metal turns width spacing diameter} {
        set value [dict get $coil $key]
        lappend words $key [expr {$key in {metal turns} ? $value : [amires::netlist::um $value]}]
    }
    return "{[join $words]}"
}

proc amires::size::underpass_text {underpass} {
    return "{metal [dict get $underpass metal] width [amires::netlist::um [dict get $underpass width]]}"
}

proc amires::size::side_text {side} {
    set words {}
    foreach key {device gdevice coil wiring bank mim rppd} {
        lappend words $key [number [dict get $side $key]]
    }
    return "{[join $words]}"
}

proc amires::size::record_text {design_path result} {
    set lines [list \
        "# Sized record of the 28 GHz LNA, written by amires size from designs/[file tail $design_path];" \
        "# edit that file and run make size, not this one." \
        "" [string trim [amires::record::text $design_path]] "" \
        "generated {by amires from [file tail $design_path]}" ""]
    lappend lines "# Z11 loads: the engine's k and Q2 at xi = 1, the stagger's f0, and the" \
        "# model of the coils that the geometry search drew. C1 and C2 are the" \
        "# whole tank capacitances at f0."
    foreach n {1 2} {
        set load [dict get $result load$n]
        set geometry [dict get $load found geometry]
        lappend lines "[dict get $load name] \{"
        foreach key {f0 L1 L2 k Q1 Q2 C1 C2} {
            lappend lines "    $key [number [dict get $load $key]]"
        }
        foreach part {primary secondary} {
            lappend lines "    $part [coil_text [dict get $geometry $part]]"
        }
        lappend lines "    underpass [underpass_text [dict get $geometry underpass]]" "\}"
    }
    set load [dict get $result load3]
    set geometry [dict get $load found geometry]
    lappend lines "" "# The stage-3 inductor and its tank" "[dict get $load name] \{"
    foreach key {f0 L Q C} {
        lappend lines "    $key [number [dict get $load $key]]"
    }
    lappend lines "    coil [coil_text [dict get $geometry coil]]" \
        "    underpass [underpass_text [dict get $geometry underpass]]" "\}"
    lappend lines "" "# Each hot end at f0: the devices' capacitance and conductance (the" \
        "# Miller part of the next stage included), the coil's own capacitance," \
        "# the wiring, the bank at code 8, the MIM that is left, and the rppd in" \
        "# ohm (0 for none). output is the resistance that the output match is to" \
        "# present at the stage-3 collector, and match its series MIM into 50 ohm," \
        "# whose parallel part is taken from the stage-3 MIM."
    foreach n {1 2 3} {
        set load [dict get $result load$n]
        set text "load$n \{side1 [side_text [dict get $load side1]]"
        if {[dict exists $load side2]} {
            append text " side2 [side_text [dict get $load side2]]"
        }
        if {[dict exists $load side1 output]} {
            append text " output [number [dict get $load side1 output]] match [number [dict get $load side1 match]]"
        }
        lappend lines "$text\}"
    }
    lappend lines "" "# The input match: its coils at the band's centre and its shunt MIMs"
    foreach name {le lg} {
        set coil [dict get $result input $name]
        set geometry [dict get $coil found geometry]
        lappend lines "$name \{" "    f0 [number [dict get $coil f0]]" "    L [number [dict get $coil L]]" \
            "    coil [coil_text [dict get $geometry coil]]" \
            "    underpass [underpass_text [dict get $geometry underpass]]" "\}"
    }
    set match [dict get $result input match]
    lappend lines "match {cin [number [dict get $match cin]] cbase [number [dict get $match cbase]]}"
    set bias [dict get $result bias]
    lappend lines "" "# Bias resistors in ohm: the PTAT core's, Vt ln 8 / I0 at typ, and the emitter" \
        "# resistor of each stage's reference, found by ngspice at typ for the stage's ic" \
        "references {core [number [dict get $bias core]] e1 [number [dict get $bias e1]] e2 [number [dict get $bias e2]] e3 [number [dict get $bias e3]]}"
    return "[join $lines \n]\n"
}

# THE LOADS AT THE CORNERS
# Each load on its own: 1 A AC into the hot end of the primary (or of the
# inductor) with its coil model, the MIM and the bank at code 8 as one
# cap_cmim and the rppd on the kit's models at the corner, and the
# devices as the C and G of their admittance at the corner. The stage
# currents are held at their record values, because the bias network is
# not sized here.
proc amires::size::load_deck {name load devices corner} {
    set spice amires::tools::spice
    set lines [corner_lines "|Z11| of $name" $corner]
    lappend lines {*}[load_lines $load h1 h2]
    lassign [dict get $devices 1] cdevice gdevice
    lappend lines "Cdev h1 vcc [$spice $cdevice]"
    if {$gdevice != 0} {
        # A negative conductance is a negative resistor, which ngspice takes
        lappend lines "Rdev h1 vcc [$spice [expr {1.0 / $gdevice}]]"
    }
    lappend lines "Vcc vcc 0 dc [dict get $corner vdd] ac 0" "I1 0 h1 dc 0 ac 1" \
        ".control" "ac lin 5001 10g 60g" "let z = mag(v(h1))" "wrdata z.data z" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The devices' C and G at each hot end of load n at a corner: the
# collector of stage n driven from the typical source, and the base of
# stage n + 1 with the typical node of its own load
proc amires::size::hot_ends {result admittance n} {
    set f0 [dict get $result load$n f0]
    set next [expr {$n < 3 ? [dict get $result load[expr {$n + 1}]] : ""}]
    set parts [hot_end $admittance $n $f0 [dict get $result sources $n] $next]
    return [dict create 1 [list [expr {[dict get $parts cout] + [dict get $parts cin]}] \
        [expr {[dict get $parts gout] + [dict get $parts gin]}]] 2 {0 0}]
}

# THE THREE STAGES IN A CHAIN
# The npn13G2 stages at the corner's base voltages for the record's
# currents, through ideal coupling capacitors and bias chokes, with the
# sized loads as drawn: the coil models, the MIM and bank as cap_cmim, the
# rppds and the output match's series MIM into 50 ohm. An ideal 1 V source drives
# stage 1's base, so the curve is the gain of the three stages into their
# loads, with each stage loading the one before it as it will in the LNA.
proc amires::size::chain_deck {result admittance corner} {
    set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set lines [corner_lines "the three stages in a chain" $corner]
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]" \
        "Vcc vcc 0 dc [dict get $corner vdd] ac 0" "Vin in 0 dc 0 ac 1"
    set drive in
    foreach n {1 2 3} {
        set load [dict get $result load$n]
        set device [dict get $admittance $n]
        lappend lines "Ccouple$n $drive b$n 1n" "Lbias$n b$n v$n 10u" "Vbias$n v$n 0 dc [dict get $device vbe]" \
            "XQ$n c$n b$n 0 0 npn13G2 Nx=[dict get $device nx]"
        lappend lines {*}[load_lines $load c$n s$n]
        set drive c$n
    }
    lappend lines ".control" "ac lin 5001 10g 60g" "let gain = mag(v(c3))" "wrdata gain.data gain" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The title, the kit's passive corners, the temperature and the coil
# models of a deck at a corner
proc amires::size::corner_lines {title corner} {
    set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    return [list "* amires size: $title at [dict get $corner name]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".param metal_resistance=[dict get $corner metal_resistance]" \
        ".include [file join $amires::root models inductors.lib]"]
}

# The drawn parts of a sized load on nodes hot and secondary, at VCC
proc amires::size::load_lines {load hot secondary} {
    variable port
    set spice amires::tools::spice
    set model [dict get $load found model]
    if {[dict get $load kind] eq "z11"} {
        lappend lines [amires::netlist::line [list XT$hot $hot vcc $secondary 0 inductor3] \
            [amires::netlist::inductor3_model $model]]
        set nodes [list 1 $hot 2 $secondary]
    } else {
        lappend lines [amires::netlist::line [list XL$hot $hot vcc 0 inductor2] [amires::netlist::inductor2_model $model]]
        set nodes [list 1 $hot]
    }
    foreach {n node} $nodes {
        set side [dict get $load side$n]
        lappend lines "Cwire$node $node vcc [$spice [dict get $side wiring]]"
        set a [amires::netlist::um [amires::tank::cmim_side [expr {[dict get $side mim] + [dict get $side bank]}]]]
        lappend lines "XC$node $node vcc cap_cmim w=$a l=$a"
        if {[dict get $side rppd] > 0} {
            set length [amires::netlist::um [amires::tank::rppd_length [dict get $side rppd] 2e-6]]
            lappend lines "XR$node $node vcc 0 rppd w=2u l=$length"
        }
        if {[dict exists $side match]} {
            set a [amires::netlist::um [amires::tank::cmim_side [dict get $side match]]]
            lappend lines "XCout$node $node out$node cap_cmim w=$a l=$a" "Rport$node out$node 0 $port"
        }
    }
    return $lines
}

# BANK RANGE AT A CORNER
# The shift of each load's f0 at codes 0 and 15 from code 8, with the
# MIM and the bank scaled by the corner's MIM factor and the devices at the
# corner
proc amires::size::bank_range {result admittance n factor} {
    set load [dict get $result load$n]
    lassign [dict get [hot_ends $result $admittance $n] 1] device
    set side [dict get $load side1]
    set rest [expr {$device + [dict get $side wiring] + [dict get $side coil] + $factor * [dict get $side mim]}]
    set bank [expr {$factor * [dict get $side bank]}]
    set c8 [expr {$rest + $bank}]
    return [list [expr {sqrt($c8 / $rest) - 1}] [expr {sqrt($c8 / ($rest + $bank * 15.0 / 8)) - 1}]]
}

# Largest over least value of a curve from low to high, in dB; a window
# with no sample is an error
proc amires::size::flat {frequencies values low high} {
    set least Inf
    set most 0.0
    set count 0
    foreach f $frequencies g $values {
        if {$f >= $low && $f <= $high} {
            set least [expr {min($least, $g)}]
            set most [expr {max($most, $g)}]
            incr count
        }
    }
    if {!$count || $least <= 0} {
        error "the curve has no positive sample from [GHz $low] to [GHz $high] GHz"
    }
    return [expr {20 * log10($most / $least)}]
}

proc amires::size::corner_figures {result record folder corner} {
    set name [dict get $corner name]
    if {$name eq "typ"} {
        set admittance [dict get $result admittance]
    } else {
        set admittance [devices $record [file join $folder devices-$name] $corner]
    }
    set factor [dict get $result mim [dict get $corner cap]]
    set figures {}
    foreach n {1 2 3} {
        set load [dict get $result load$n]
        set work [file join $folder load$n-$name]
        amires::tools::spiceinit $work
        amires::tools::ngspice_log $work [load_deck [dict get $load name] $load [hot_ends $result $admittance $n] $corner]
        dict set figures $n [amires::measure::band {*}[amires::measure::read_curve [file join $work z.data]]]
        dict set figures $n range [bank_range $result $admittance $n $factor]
    }

    dict set figures chain [chain_figures $result $admittance $corner [file join $folder chain-$name] \
        [list [dict get $record lna ripple low] [dict get $record lna ripple high]]]
    return $figures
}

# The chain's peak, -3 dB edges and band, and its largest over least gain
# on the ripple band
proc amires::size::chain_figures {result admittance corner work ripple_band} {
    amires::tools::spiceinit $work
    amires::tools::ngspice_log $work [chain_deck $result $admittance $corner]
    lassign [amires::measure::read_curve [file join $work gain.data]] frequencies gains
    set chain [amires::measure::band $frequencies $gains]
    dict set chain flat [flat $frequencies $gains {*}$ripple_band]
    return $chain
}

# THE REPORT
proc amires::size::fF {value} {
    return [format %.1f [expr {$value * 1e15}]]
}

proc amires::size::pH {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

proc amires::size::mS {value} {
    return [format %.2f [expr {$value * 1e3}]]
}

proc amires::size::GHz {value} {
    return [format %.2f [expr {$value * 1e-9}]]
}

proc amires::size::report {result record corners figures} {
    lassign [amires::tools::run_name] commit date
    set lines [list "# Sizing of the LNA loads" "" \
        "Generated by `amires size` (`make size`) from designs/lna28.tcl, with designs/lna28.sized.tcl; do not edit." \
        "Run at $commit on $date." ""]

    # Devices
    lappend lines "## Devices at typ" "" \
        "Each stage's npn13G2 at its collector current and VCC, from the Y-parameters of one ngspice run at typ, at the\
        f0 of the load that each side sits on. The collector side of stage n is Y22 - Y12 Y21 / (Y11 + Ys), with Ys the\
        node of load n - 1 (for stage 1, Y22 alone, because the input match that drives its base is not sized yet). The base side\
        of stage n is Y11 - Y12 Y21 / Yn, with Yn the node of its own load, so it holds the Miller part of Cbc. Y22 and Y11\
        alone are given for comparison." "" \
        "| stage | Ic | Nx | base voltage | collector at | Y22 alone | collector C, G | base at | Y11 alone | base C, G |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach n {1 2 3} {
        set admittance [dict get $result admittance $n]
        set load [dict get $result load$n]
        set f0 [dict get $load f0]
        set parts [dict get $load parts]
        lassign [amires::device::collector_shorted $admittance $f0] cshort gshort
        set base " |  | "
        if {$n > 1} {
            set previous [dict get $result load[expr {$n - 1}]]
            set fp [dict get $previous f0]
            lassign [amires::device::base_shorted $admittance $fp] cb gb
            set base "[GHz $fp] GHz | [fF $cb] fF, [mS $gb] mS | [fF [dict get $previous parts cin]] fF,\
                [mS [dict get $previous parts gin]] mS"
        }
        lappend lines "| $n | [format %.2f [expr {[dict get $admittance ic] * 1e3}]] mA | [dict get $admittance nx] |\
            [format %.4f [dict get $admittance vbe]] V | [GHz $f0] GHz | [fF $cshort] fF, [mS $gshort] mS |\
            [fF [dict get $parts cout]] fF, [mS [dict get $parts gout]] mS | $base |"
    }

    set stage1 [dict get $result admittance 1]
    set f1 [dict get $result load1 f0]
    lassign [amires::device::collector $stage1 $f1 {0.02 0.0}] c50 g50
    lappend lines "" "With a 50 ohm source on its base instead, stage 1's collector side at [GHz $f1] GHz would be\
        [fF $c50] fF and [mS $g50] mS. The input match of the next issues sets this source."

    # Base conductance over the band
    lappend lines "" "The base conductance turns negative where the stage's own load is inductive, below its resonance. Over\
        the band, from [GHz [dict get $record lna band low]] to [GHz [dict get $record lna band high]] GHz:" ""
    foreach n {2 3} {
        set load [dict get $result load$n]
        set least Inf
        set most -Inf
        foreach f [frequencies [dict get $record lna band low] [dict get $record lna band high]] {
            lassign [base_side [dict get $result admittance $n] $load $f] - g
            if {$g < $least} {
                set least $g
                set at $f
            }
            set most [expr {max($most, $g)}]
        }
        lappend lines "- stage $n: from [mS $least] mS (at [GHz $at] GHz) to [mS $most] mS."
    }

    # Engine and stagger
    set stagger [dict get $result stagger]
    lappend lines "" "## The engine and the stagger" ""
    dict for {q1 engine} [dict get $result engines] {
        lappend lines "- Z11 loads with Q1 = [format %g $q1]: the search (k [format %.2f [set amires::size::k_low]] to\
            [format %.2f [set amires::size::k_high]], [dict get $engine points] points) gives k = [format %.3f [dict get $engine k]]\
            and Q2 = [format %.3f [dict get $engine Q2]] at xi = 1, for the largest GBW of Z11 with a ripple within\
            [dict get $record lna ripple target] dB."
    }
    lappend lines "- Stagger ([dict get $stagger points] points of the fine grid): f0 of load 1\
        [GHz [dict get $stagger f1]] GHz, of load 2 [GHz [dict get $stagger f2]] GHz and of the stage-3 tank\
        [GHz [dict get $stagger f3]] GHz, with Q3 = [format %g [dict get $stagger q3]]. The product of the three |Z| has\
        a ripple of [format %.2f [dict get $stagger ripple]] dB from [GHz [dict get $record lna ripple low]] to\
        [GHz [dict get $record lna ripple high]] GHz and lies [format %.2f [dict get $stagger droop]] dB under its peak at worst from\
        [GHz [dict get $record lna band low]] to [GHz [dict get $record lna band high]] GHz." \
        "- The f0 of every load is scaled by [format %.4f [dict get [lindex [dict get $result corrections] end] scale]]\
        ([set count [expr {[llength [dict get $result corrections]] - 1}]] [expr {$count == 1 ? "correction" : "corrections"}]) to bring the centre of the chain's band at typ\
        (see below) to the record's, [GHz [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]] GHz.\
        Before, the chain's -3 dB edges were [GHz [dict get [lindex [dict get $result corrections] 0] chain low]] to\
        [GHz [dict get [lindex [dict get $result corrections] 0] chain high]] GHz, and after, its centre is\
        [GHz [expr {sqrt([dict get [lindex [dict get $result corrections] end] chain low]\
        * [dict get [lindex [dict get $result corrections] end] chain high])}]] GHz." \
        "- The bank holds [format %.1f [expr {100 * [dict get $result share]}]]% of each tank's capacitance at code 8, so\
        that codes 0 and 15 move f0 by at least [format %g [expr {100 * [dict get $record lna bank range]}]]% either way with\
        ideal switches, also with the MIM units at their smallest corner ([format %.3f [tcl::mathfunc::min {*}[dict values [dict get $result mim]]]]\
        of typical, from an ngspice run of a cap_cmim at each cap corner). At least\
        [format %g [expr {100 * [dict get $record lna bank margin]}]]% of each tank is kept as a fixed MIM."

    # Loads
    lappend lines "" "## Loads" "" \
        "| load | f0 | targets | drawn coils (model) | geometry | coil Q at f0 | tank Q |" "|---|---|---|---|---|---|---|"
    foreach n {1 2 3} {
        set load [dict get $result load$n]
        set model [dict get $load found model]
        set geometry [dict get $load found geometry]
        if {[dict get $load kind] eq "z11"} {
            set targets [dict get $load targets]
            lappend lines "| [dict get $load name] | [GHz [dict get $load f0]] GHz | L1 [pH [dict get $targets L1]] pH,\
                L2 [pH [dict get $targets L2]] pH, k [format %.3f [dict get $targets k]] | L1 [pH [dict get $model l1]] pH,\
                L2 [pH [dict get $model l2]] pH, k [format %.3f [dict get $model k]] | primary [amires::netlist::um [dict get $geometry primary width]]\
                wide, [amires::netlist::um [dict get $geometry primary diameter]] inside; secondary\
                [dict get $geometry secondary turns] turns of [amires::netlist::um [dict get $geometry secondary width]],\
                [amires::netlist::um [dict get $geometry secondary diameter]] inside | [format %.1f [dict get $model q1]],\
                [format %.1f [dict get $model q2]] | Q1 [format %g [dict get $load Q1]], Q2 [format %.2f [dict get $load Q2]] |"
        } else {
            lappend lines "| [dict get $load name] | [GHz [dict get $load f0]] GHz | L [pH [dict get $load target]] pH |\
                L [pH [dict get $model l]] pH | [dict get $geometry coil turns]\
                [expr {[dict get $geometry coil turns] == 1 ? "turn" : "turns"}] of [amires::netlist::um [dict get $geometry coil width]],\
                [amires::netlist::um [dict get $geometry coil diameter]] inside | [format %.1f [dict get $model q]] | Q [format %g [dict get $load Q]] |"
        }
    }
    lappend lines "" "Capacitance at each hot end, in fF, and the rppd that sets the tank's Q:" "" \
        "| load | side | tank | devices | coil | wiring | bank at code 8 | MIM | devices' G | rppd |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach n {1 2 3} {
        set load [dict get $result load$n]
        foreach s {1 2} label {primary secondary} {
            if {![dict exists $load side$s]} {
                continue
            }
            set side [dict get $load side$s]
            set rppd [expr {[dict get $side rppd] > 0 ? "[format %.0f [dict get $side rppd]] ohm" : "none"}]
            if {[dict exists $side output]} {
                append rppd ", output match [format %.0f [dict get $side output]] ohm\
                    (a series MIM of [fF [dict get $side match]] fF into 50 ohm)"
            }
            lappend lines "| [dict get $load name] | [expr {[dict get $load kind] eq {z11} ? $label : {coil}}] |\
                [fF [dict get $side total]] | [fF [dict get $side device]] | [fF [dict get $side coil]] |\
                [fF [dict get $side wiring]] | [fF [dict get $side bank]] | [fF [dict get $side mim]] |\
                [format %.2f [expr {[dict get $side gdevice] * 1e3}]] mS | $rppd |"
        }
    }

    # Input match
    set match [dict get $result match]
    set f0 [dict get $match f0]
    lappend lines "" "## Input match" "" \
        "Each Le of the design record's range sat in stage 1's emitter in one ngspice run of the LNA at typ, on its\
        supply leads, with the port taken to the base through a large DC block. The pi match of least worst S11 over\
        the ripple band was then found on that impedance by grid, with Lg as its coil model. The least Le whose match\
        reaches [format %.0f [dict get $record input s11]] dB is kept." "" \
        "| Le | Zb at [format %.2f [expr {$f0 * 1e-9}]] GHz | Lg | cin | cbase | worst S11 |" "|---|---|---|---|---|---|"
    foreach entry [dict get $match table] {
        lassign [dict get $entry centre] f re im
        set kept [expr {$entry eq [dict get $match chosen] ? " (kept)" : ""}]
        lappend lines "| [pH [dict get $entry le model l]] pH$kept | [format %.1f $re] [expr {$im < 0 ? "-" : "+"}]\
            j[format %.1f [expr {abs($im)}]] ohm | [pH [dict get $entry lg]] pH | [fF [dict get $entry cin]] fF |\
            [fF [dict get $entry cbase]] fF | [format %.2f [expr {20 * log10([dict get $entry worst])}]] dB |"
    }

    # Input coils and bias
    lappend lines "" "## Input coils and bias" "" \
        "Le and Lg are drawn by the geometry search in the input's coil form at the band's centre." "" \
        "| coil | L | geometry | coil Q |" "|---|---|---|---|"
    foreach name {le lg} {
        set found [dict get $result input $name found]
        set coil [dict get $found geometry coil]
        lappend lines "| [string totitle $name] | [pH [dict get $found model l]] pH |\
            [dict get $coil turns] turn of [amires::netlist::um [dict get $coil width]],\
            [amires::netlist::um [dict get $coil diameter]] inside | [format %.1f [dict get $found model q]] |"
    }
    set bias [dict get $result bias]
    lappend lines "" "The PTAT core's rppd is Vt ln 8 over the core current at typ,\
        [format %.1f [dict get $bias core]] ohm. The emitter rppd of each stage's reference was found by\
        [dict get $bias steps] runs of the bias network with the three stages at typ (Le in stage 1's emitter, collectors at\
        VCC):" "" "| stage | reference emitter rppd | collector current | record |" "|---|---|---|---|"
    foreach n {1 2 3} {
        lappend lines "| $n | [format %.1f [dict get $bias e$n]] ohm |\
            [format %.3f [expr {[dict get $bias ic$n] * 1e3}]] mA | [format %.3f [expr {[dict get $record stage$n ic] * 1e3}]] mA |"
    }

    # Corners
    lappend lines "" "## Each load at the corners" "" \
        "|Z11| of each load on its own, with its coil model, the MIM and bank as a cap_cmim and the rppd at the corner,\
        and the devices as the capacitance and conductance of their admittance at the corner (stage currents held, the\
        sources and the next loads typical)." "" \
        "| load | corner | peak | at | -3 dB edges | band | ripple |" "|---|---|---|---|---|---|---|"
    foreach n {1 2 3} {
        foreach name [dict keys $figures] {
            set one [dict get $figures $name $n]
            lappend lines "| [dict get $result load$n name] | $name | [format %.1f [dict get $one peak]] ohm |\
                [GHz [dict get $one peak_frequency]] GHz | [GHz [dict get $one low]] to [GHz [dict get $one high]] GHz |\
                [GHz [dict get $one band]] GHz | [format %.2f [dict get $one ripple]] dB |"
        }
    }
    lappend lines "" "The shift of each load's f0 from code 8 at codes 0 and 15, with the MIM units at the corner and the\
        devices' capacitance at the corner:" "" "| load | corner | code 0 | code 15 |" "|---|---|---|---|"
    foreach n {1 2 3} {
        foreach name [dict keys $figures] {
            lassign [dict get $figures $name $n range] up down
            lappend lines "| [dict get $result load$n name] | $name | [format %+.1f [expr {100 * $up}]]% |\
                [format %+.1f [expr {100 * $down}]]% |"
        }
    }
    lappend lines "" "## The three stages in a chain" "" \
        "The three npn13G2 stages at each corner's base voltages for the record's currents, with ideal coupling\
        capacitors of 1 nF and bias chokes of 10 uH, and the sized loads as drawn (coil models, MIM and bank as cap_cmim, rppds and the\
        output match's series MIM into 50 ohm). An ideal source drives stage 1's base, so the curve is the voltage gain from that base\
        to the stage-3 collector, with each stage loading the one before it. Stage 1 has no degeneration yet. The ripple is\
        the largest over the least gain from [GHz [dict get $record lna ripple low]] to\
        [GHz [dict get $record lna ripple high]] GHz." "" \
        "| corner | peak gain | at | -3 dB edges | band | ripple | holds the band | ripple within the target |" \
        "|---|---|---|---|---|---|---|---|"
    foreach name [dict keys $figures] {
        set one [dict get $figures $name chain]
        set holds [expr {[dict get $one low] <= [dict get $record lna band low] && [dict get $one high] >= [dict get $record lna band high]}]
        set within [expr {[dict get $one flat] <= [dict get $record lna ripple target]}]
        lappend lines "| $name | [format %.1f [expr {20 * log10([dict get $one peak])}]] dB |\
            [GHz [dict get $one peak_frequency]] GHz | [GHz [dict get $one low]] to [GHz [dict get $one high]] GHz |\
            [GHz [dict get $one band]] GHz | [format %.2f [dict get $one flat]] dB | [expr {$holds ? "yes" : "no"}] |\
            [expr {$within ? "yes" : "no"}] |"
    }
    lappend lines "" "The band is [GHz [dict get $record lna band low]] to [GHz [dict get $record lna band high]] GHz and\
        the ripple target [dict get $record lna ripple target] dB at typ. The other corners are for the trim bank, whose\
        range is above."
    return "[join $lines \n]\n"
}

# The whole command: the sizing, the sized record and the report
proc amires::size::write {design_path sized_path report_path} {
    set record [amires::record::read $design_path]
    set folder [file join $amires::root build size]
    file delete -force $folder
    set corners [corners [file join $amires::root signoff lna.limits.toml]]
    foreach name {typ slow_hot fast_cold} {
        if {![dict exists $corners $name]} {
            error "the specification has no corner $name"
        }
    }
    set result [run $record $folder [dict get $corners typ]]

    # The match is sized on the LNA of a first sized record
    set draft [file join $folder first.sized.tcl]
    amires::tools::write_file $draft [record_text $design_path $result]
    set match [amires::match::size [amires::record::sized $draft] [file join $folder match]]
    dict set result match $match
    dict set result input [sized_input $match]
    amires::tools::write_file $sized_path [record_text $design_path $result]
    amires::record::sized $sized_path
    set written [list $sized_path]
    if {$report_path ne ""} {
        set figures {}
        foreach name {typ slow_hot fast_cold} {
            dict set figures $name [corner_figures $result $record $folder [dict get $corners $name]]
        }
        amires::tools::write_file $report_path [report $result $record $corners $figures]
        lappend written $report_path
    }
    return $written
}
