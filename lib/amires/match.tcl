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
# The LNA at typ on its supply leads, with the base of stage 1 taken to the
# port through a large DC block in place of the match, and the loads as the
# models of the record's coils
proc amires::match::load_cells {record} {
    set lines {}
    foreach name {xfmr1 xfmr2} {
        set model [amires::coil::model [dict get $record $name]]
        lappend lines ".subckt $name P VCC S VSS" \
            [amires::netlist::line {XT1 P VCC S VSS inductor3} [amires::netlist::inductor3_model $model]] ".ends $name"
    }
    set model [dict get [amires::coil::inductor [dict get $record ind3]] model]
    lappend lines ".subckt ind3 P VCC VSS" \
        [amires::netlist::line {XL1 P VCC VSS inductor2} [amires::netlist::inductor2_model $model]] ".ends ind3"
    return $lines
}

proc amires::match::base_deck {record frequencies} {
    variable port
    set supply [string trimright [amires::tools::read_file [file join $amires::root benches supply.inc]]]
    lappend lines "* amires size: impedance at the base of stage 1 at typ, Le = [amires::tools::spice [dict get $record le L]]H" \
        {*}[amires::lna::typ_header [dict get $record lna vcc]] {*}[load_cells $record] \
        [string trimright [amires::lna::text $record "" 0]] $supply \
        "X1 rfin rfout vcc vss lna" "Vsupply vcc_board 0 dc {vdd}" \
        "V1 rfin vss dc 0 ac 1 portnum 1 z0 $port" "V2 rfout vss dc 0 ac 0 portnum 2 z0 $port" \
        ".control" "sp lin [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end] 0" \
        "let zb = $port * (1 + s_1_1) / (1 - s_1_1)" "set wr_singlescale" "wrdata zb.data zb" ".endc" ".end"
    return "[join $lines \n]\n"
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
    set frequencies [frequencies $record]
    amires::tools::spiceinit $folder
    amires::tools::ngspice_log $folder [base_deck $record $frequencies]
    return [read_impedance [file join $folder zb.data] [llength $frequencies]]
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

# The least worst reflection over the grids of Lg, cin and cbase
proc amires::match::best_network {rows lgs cins cbases block} {
    set best {}
    dict for {l model} $lgs {
        foreach cin $cins {
            foreach cbase $cbases {
                set network [dict create lg $l cin $cin cbase $cbase]
                set worst [worst $rows $network $model $block]
                if {$best eq "" || $worst < [dict get $best worst]} {
                    set best [dict merge $network [dict create worst $worst]]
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
# S11 falls as Le rises, and so does the gain, so the least Le whose match
# reaches the record's S11 is kept, or the largest when none does.
proc amires::match::size {record folder} {
    variable lg_grid
    variable c_grid
    variable fine
    set input [dict get $record input]
    set f0 [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]
    set block [dict get $input block]
    set coarse [lg_models $input $f0 [grid {*}$lg_grid]]
    set cs [grid {*}$c_grid 1]
    set table {}
    foreach le [le_values $input] {
        set found [amires::size::inductor [form $input] $f0 $le]
        set trial [dict replace $record le [dict create f0 $f0 L [dict get $found model l] \
            coil [dict get $found geometry coil] underpass [dict get $found geometry underpass]]]
        set rows [base_impedance $trial [file join $folder le-[format %.0f [expr {$le * 1e12}]]p]]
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
    set chosen [choose $table [dict get $input s11]]
    set lg [amires::size::inductor [form $input] $f0 [dict get $chosen lg]]
    return [dict create f0 $f0 chosen $chosen lg $lg table $table]
}

# The entry of least Le whose worst S11 reaches target (dB), or the
# entry of largest Le when none does
proc amires::match::choose {table target} {
    set limit [expr {10 ** ($target / 20.0)}]
    set order [lsort -real -index 1 [lmap entry $table {list $entry [dict get $entry le model l]}]]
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
