namespace eval amires::match {
    variable port 50.0
    # Frequencies of the impedance run: the ripple band and 1 GHz either side
    variable reach 1e9
    variable step 0.25e9
    # Grids of the pi match, coarse and then fine about the best point. A
    # shunt MIM is either absent or at least the kit's smallest.
    variable lg_grid {60e-12 400e-12 10e-12}
    variable c_grid {0 200e-15 10e-15}
    variable fine {lg 5e-12 c 2.5e-15 span 2}
    variable smallest_mim 6.5e-15
    # The port's DC block in the impedance run, large against the base
    variable port_block 100e-12
}

# LE CANDIDATES
proc amires::match::le_values {input} {
    set range [dict get $input le]
    set values {}
    set count [expr {int(round(([dict get $range high] - [dict get $range low]) / [dict get $range step]))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {[dict get $range low] + $i * [dict get $range step]}]
    }
    return $values
}

proc amires::match::form {input} {
    return [dict create coil [dict get $input coil] underpass [dict get $input underpass]]
}

# THE IMPEDANCE AT THE BASE
# The LNA at typ on its supply leads with the record's wiring, and the
# base of stage 1 taken to the port through a large DC block in place of
# the match
proc amires::match::base_deck {record frequencies} {
    variable port
    set control [list "sp lin [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end] 0" \
        "let zb = $port * (1 + s_1_1) / (1 - s_1_1)" "set wr_singlescale" "wrdata zb.data zb"]
    return [amires::circuit::deck $record [amires::lna::typ_corner [dict get $record lna vcc]] \
        "impedance at the base of stage 1, Le = [amires::tools::spice [dict get $record le L]]H" {match 0 sp 1} {} $control]
}

# Rows of 'f re im', one per frequency of the run
proc amires::match::read_impedance {path count} {
    set rows [amires::measure::read_table $path 3 "'frequency re im'" "the base impedance"]
    if {[llength $rows] != $count} {
        error "$path: [llength $rows] frequencies, not $count"
    }
    return $rows
}

proc amires::match::frequencies {record} {
    variable reach
    variable step
    set low [expr {[dict get $record lna ripple low] - $reach}]
    set high [expr {[dict get $record lna ripple high] + $reach}]
    set count [expr {int(round(($high - $low) / $step))}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$low + $i * $step}]
    }
    return $values
}

proc amires::match::base_impedance {record folder} {
    amires::tools::ngspice_many [list [base_run $record $folder]]
    return [read_impedance [file join $folder zb.data] [llength [frequencies $record]]]
}

proc amires::match::base_run {record folder} {
    amires::tools::spiceinit $folder
    return [list $folder [base_deck $record [frequencies $record]] zb.data]
}

# THE PI MATCH
# From the base out: the shunt MIM cbase, Lg as its coil model (loss in
# series, half its own capacitance at each end), the shunt MIM cin and the
# DC block. Returns |S11| in the port at each row of impedances.
proc amires::match::reflections {rows network lg block} {
    variable port
    set l [dict get $lg l]
    set r [expr {2 * acos(-1) * [dict get $lg f0] * $l / [dict get $lg q]}]
    set end [expr {[dict get $lg csub] / 2.0}]
    set c1 [expr {[dict get $network cbase] + $end}]
    set c2 [expr {[dict get $network cin] + $end}]
    set result {}
    foreach row $rows {
        lassign $row f re im
        set w [expr {2 * acos(-1) * $f}]
        lassign [shunt $re $im [expr {$w * $c1}]] re im
        set re [expr {$re + $r}]
        set im [expr {$im + $w * $l}]
        lassign [shunt $re $im [expr {$w * $c2}]] re im
        set im [expr {$im - 1.0 / ($w * $block)}]
        set dr [expr {$re - $port}]
        set sr [expr {$re + $port}]
        lappend result [expr {hypot($dr, $im) / hypot($sr, $im)}]
    }
    return $result
}

# re + j im in parallel with a susceptance b
proc amires::match::shunt {re im b} {
    if {$b == 0} {
        return [list $re $im]
    }
    set admittance [amires::device::add [amires::device::div {1.0 0.0} [list $re $im]] [list 0.0 $b]]
    return [amires::device::div {1.0 0.0} $admittance]
}

proc amires::match::worst {rows network lg block} {
    return [tcl::mathfunc::max {*}[reflections $rows $network $lg $block]]
}

# Values of a grid {from to step}, each shunt MIM either 0 or at least the
# kit's smallest
proc amires::match::grid {from to step {mim 0}} {
    variable smallest_mim
    set count [expr {int(round(($to - $from) / $step))}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set value [expr {$from + $i * $step}]
        if {$value < 0 || ($mim && $value > 0 && $value < $smallest_mim)} {
            continue
        }
        lappend values $value
    }
    return $values
}

# The coil model of each Lg on a grid, in the input's coil form
proc amires::match::lg_models {input f0 values} {
    set models {}
    foreach l $values {
        dict set models $l [dict get [amires::size::inductor [form $input] $f0 $l] model]
    }
    return $models
}

# The least worst reflection over the grids of Lg, cin and cbase. The
# same sums as reflections, with the base's shunt and Lg taken once for
# each Lg and cbase, because the grid holds several hundred thousand
# networks.
proc amires::match::best_network {rows lgs cins cbases block} {
    variable port
    set ws [lmap row $rows {expr {2 * acos(-1) * [lindex $row 0]}}]
    dict for {key lg} $lgs {
        set l [dict get $lg l]
        set r [expr {2 * acos(-1) * [dict get $lg f0] * $l / [dict get $lg q]}]
        set end [expr {[dict get $lg csub] / 2.0}]
        foreach cbase $cbases {
            set c1 [expr {$cbase + $end}]
            set ys {}
            foreach row $rows w $ws {
                lassign $row f re im
                set d [expr {$re * $re + $im * $im}]
                set yr [expr {$re / $d}]
                set yi [expr {-$im / $d + $w * $c1}]
                set d [expr {$yr * $yr + $yi * $yi}]
                set zr [expr {$yr / $d + $r}]
                set zi [expr {-$yi / $d + $w * $l}]
                set d [expr {$zr * $zr + $zi * $zi}]
                lappend ys [expr {$zr / $d}] [expr {-$zi / $d}]
            }
            foreach cin $cins {
                set c2 [expr {$cin + $end}]
                set worst 0.0
                foreach {yr yi} $ys w $ws {
                    set yi [expr {$yi + $w * $c2}]
                    set d [expr {$yr * $yr + $yi * $yi}]
                    set zr [expr {$yr / $d}]
                    set zi [expr {-$yi / $d - 1.0 / ($w * $block)}]
                    set gamma [expr {hypot($zr - $port, $zi) / hypot($zr + $port, $zi)}]
                    if {$gamma > $worst} {
                        set worst $gamma
                    }
                }
                set found($key,$cin,$cbase) $worst
            }
        }
    }
    set best {}
    dict for {key lg} $lgs {
        foreach cin $cins {
            foreach cbase $cbases {
                if {$best eq "" || $found($key,$cin,$cbase) < [dict get $best worst]} {
                    set best [dict create lg $key cin $cin cbase $cbase worst $found($key,$cin,$cbase)]
                }
            }
        }
    }
    return $best
}

# The rows of a run within the ripple band, ends included
proc amires::match::band_rows {record rows} {
    variable step
    set low [expr {[dict get $record lna ripple low] - 0.01 * $step}]
    set high [expr {[dict get $record lna ripple high] + 0.01 * $step}]
    return [lmap row $rows {expr {[lindex $row 0] >= $low && [lindex $row 0] <= $high ? $row : [continue]}}]
}

# THE SIZING
# For each Le of the record's range: the impedance at the base, then the
# pi match of least worst S11 over the ripple band, coarse and then fine.
# The impedance runs of every Le go side by side. S11 falls as Le rises,
# and so does the gain, so the least Le whose match reaches the record's
# S11 is kept, or the largest when none does.
proc amires::match::size {record folder {keep ""}} {
    variable lg_grid
    variable c_grid
    variable fine
    set input [dict get $record input]
    set f0 [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]
    set block [dict get $input block]
    set coarse [lg_models $input $f0 [grid {*}$lg_grid]]
    set cs [grid {*}$c_grid 1]
    set coils {}
    set runs {}
    foreach le [le_values $input] {
        set found [amires::size::inductor [form $input] $f0 $le]
        set trial [dict replace $record le [dict create f0 $f0 L [dict get $found model l] \
            coil [dict get $found geometry coil] underpass [dict get $found geometry underpass]]]
        lappend coils $found
        lappend runs [base_run $trial [file join $folder le-[format %.0f [expr {$le * 1e12}]]p]]
    }
    amires::tools::ngspice_many $runs

    set table {}
    foreach found $coils run $runs {
        set rows [read_impedance [file join [lindex $run 0] zb.data] [llength [frequencies $record]]]
        set band [band_rows $record $rows]
        set best [best_network $band $coarse $cs $cs $block]

        # Fine grids about the coarse point
        set span [dict get $fine span]
        set l [dict get $best lg]
        set lgs [lg_models $input $f0 [grid [expr {max([lindex $lg_grid 0], $l - $span * [dict get $fine lg])}] \
            [expr {$l + $span * [dict get $fine lg]}] [dict get $fine lg]]]
        set around {}
        foreach key {cin cbase} {
            set c [dict get $best $key]
            dict set around $key [grid [expr {max(0.0, $c - $span * [dict get $fine c])}] \
                [expr {$c + $span * [dict get $fine c]}] [dict get $fine c] 1]
        }
        set best [best_network $band $lgs [dict get $around cin] [dict get $around cbase] $block]
        set model [dict get $lgs [dict get $best lg]]
        set entry [dict merge $best [dict create le $found rows $rows lg_model $model \
            centre [centre $rows $f0]]]
        lappend table $entry
    }
    set chosen [choose $table [dict get $input s11] $keep]
    set lg [amires::size::inductor [form $input] $f0 [dict get $chosen lg]]
    return [dict create f0 $f0 chosen $chosen lg $lg table $table]
}

# The entry of least Le whose worst S11 reaches target (dB), or the
# entry of largest Le when none does. When keep names the Le of an earlier
# sizing and its entry still reaches the target, that entry is kept, so
# that passes in the circuit do not swap Le back and forth.
proc amires::match::choose {table target {keep ""}} {
    set limit [expr {10 ** ($target / 20.0)}]
    set order [lsort -real -index 1 [lmap entry $table {list $entry [dict get $entry le model l]}]]
    if {$keep ne ""} {
        foreach pair $order {
            lassign $pair entry le
            if {abs($le / $keep - 1) < 1e-3 && [dict get $entry worst] <= $limit} {
                return $entry
            }
        }
    }
    foreach pair $order {
        if {[dict get [lindex $pair 0] worst] <= $limit} {
            return [lindex $pair 0]
        }
    }
    return [lindex $order end 0]
}

# The base impedance at the row nearest f
proc amires::match::centre {rows f} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 0] - $f) < abs([lindex $best 0] - $f)} {
            set best $row
        }
    }
    return $best
}
