namespace eval amires::lna {
    # MOS DEVICES OF THE BIAS
    # One unit of the PMOS mirror carries half the core current; every leg
    # is a whole number of units
    variable pmos {w 120u l 2u}
    variable startup {
        sense {w 5u l 1u}
        sense_load 150e3
        pullup 200e3
        switch {w 1u l 0.5u}
        kick {w 0.5u l 1u}
    }
    # Emitters of the PTAT pair and of each stage reference
    variable core_ratio 8
    variable reference_nx 1
    # MIM at each reference node, F
    variable reference_mim 600e-15
    # Side of one decoupling MIM and the rppd width of the tanks, m
    variable decoupling_side 30e-6
    variable tank_rppd_width 2e-6
    # Width of an emitter rppd of a few ohm, drawn as parallel units
    variable degeneration_width 10e-6
    variable temperature 300.15
}

proc amires::lna::thermal_voltage {} {
    variable temperature
    return [expr {1.380649e-23 * $temperature / 1.602176634e-19}]
}

# The PTAT core: the emitter resistor of the 1:8 pair for the core current,
# Vt ln 8 / I0 at typ
proc amires::lna::core_resistor {current} {
    variable core_ratio
    return [expr {[thermal_voltage] * log($core_ratio) / $current}]
}

proc amires::lna::pmos_units {bias} {
    set unit [expr {[dict get $bias core] / 2.0}]
    set ratio [expr {[dict get $bias reference] / $unit}]
    if {abs($ratio - round($ratio)) > 1e-6 || round($ratio) < 1} {
        error "bias: the reference current [amires::tools::spice [dict get $bias reference]]A is no whole number\
            of PMOS units of [amires::tools::spice $unit]A (half the core current)"
    }
    return [expr {int(round($ratio))}]
}

# A resistance under the least length at the width is drawn as parallel
# units, at most eight
proc amires::lna::rppd {name a b r width} {
    for {set units 1} {$units <= 8} {incr units} {
        if {![catch {amires::tank::rppd_length [expr {$r * $units}] $width} length]} {
            break
        }
        if {$units == 8} {
            error $length
        }
    }
    set text "$name $a $b VSS rppd w=[amires::netlist::um $width] l=[amires::netlist::um $length]"
    if {$units > 1} {
        append text " m=$units"
    }
    return $text
}

# UNIT DEVICES
# A device of several npn13G2 units is drawn as that many instances,
# named NAME_1 and on. The kit draws each instance's area with 10% whatever
# its Nx, so a device of n units spreads about sqrt(n) times less.
proc amires::lna::stage_units {record n} {
    if {[dict exists $record stage$n units]} {
        return [dict get $record stage$n units]
    }
    return 1
}

proc amires::lna::bias_units {bias key} {
    if {[dict exists $bias units $key]} {
        return [dict get $bias units $key]
    }
    return 1
}

proc amires::lna::unit_names {name count} {
    if {$count == 1} {
        return [list $name]
    }
    return [lmap i [unit_numbers $count] {string cat $name _ $i}]
}

proc amires::lna::unit_numbers {count} {
    set numbers {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend numbers $i
    }
    return $numbers
}

# The base feed of stage n: the stage's own rb where the record gives one,
# else the bias's
proc amires::lna::stage_rb {record n} {
    if {[dict exists $record stage$n rb]} {
        return [dict get $record stage$n rb]
    }
    return [dict get $record bias rb]
}

# count instances of nx emitters each
proc amires::lna::npn {name c b e nx count} {
    return [lmap unit [unit_names $name $count] {string cat "$unit $c $b $e VSS npn13G2 Nx=$nx"}]
}

# The sum of the units' collector currents, for a control block; path is
# the instance path down to the device (x1. inside a bench)
proc amires::lna::collector_current {path name count} {
    set terms [lmap unit [unit_names $name $count] {string cat "@q.$path[string tolower $unit].qnpn13g2\[ic\]"}]
    return "([join $terms { + }])"
}

# Stage n's device with its collector and emitter nodes
proc amires::lna::stage_npn {record n collector emitter} {
    set units [stage_units $record $n]
    return [npn XQ$n $collector b$n $emitter [expr {[dict get $record stage$n nx] / $units}] $units]
}

proc amires::lna::mim {name a b c} {
    set side [amires::netlist::um [amires::tank::cmim_side $c]]
    return "$name $a $b cap_cmim w=$side l=$side"
}

proc amires::lna::mos {name kind d g s b size {m 1}} {
    set text "$name $d $g $s $b sg13_lv_$kind w=[dict get $size w] l=[dict get $size l]"
    if {$m > 1} {
        append text " m=$m"
    }
    return $text
}

# THE BIAS NETWORK
# A PTAT core (npn13G2 1:8 with its emitter resistor under a PMOS mirror)
# and one PMOS leg per stage into a diode-connected reference npn13G2. The
# core's pair is an array of units, each XQa unit of one emitter beside an
# XQb unit of eight, because the pair's area mismatch moves every stage at
# once. The reference has an emitter resistor, because it runs at a lower
# current density than its stage, and N x Rb in its base lead, so that its
# base current drops as much as the stage's does in Rb. Each stage's base
# is fed through Rb from the reference node x1, x2 or x3. values holds the
# core resistor and the emitter resistors e1 to e3.
proc amires::lna::bias_lines {record values} {
    variable pmos
    variable startup
    variable core_ratio
    variable reference_nx
    variable reference_mim
    set bias [dict get $record bias]
    set width [dict get $bias width]
    set units [pmos_units $bias]
    set core_units [bias_units $bias core]
    set reference_units [bias_units $bias reference]

    lappend lines "* PTAT core" \
        {*}[npn XQa a a VSS 1 $core_units] \
        {*}[npn XQb b a ep $core_ratio $core_units] \
        [rppd XRp ep VSS [dict get $values core] $width] \
        [mos XMa pmos a b VCC VCC $pmos 2] \
        [mos XMb pmos b b VCC VCC $pmos 2]
    lappend lines "* Start-up: while the sensing leg carries no current, XMs pulls the mirror's gate down" \
        [mos XMd pmos d b VCC VCC [dict get $startup sense]] \
        [rppd XRd d VSS [dict get $startup sense_load] 0.5e-6] \
        [rppd XRs s VCC [dict get $startup pullup] 0.5e-6] \
        [mos XMk nmos s d VSS VSS [dict get $startup switch]] \
        [mos XMs nmos b s VSS VSS [dict get $startup kick]]
    foreach n {1 2 3} {
        set ratio [expr {[dict get $record stage$n ic] / [dict get $bias reference]}]
        set rb [stage_rb $record $n]
        lappend lines "* Reference of stage $n" \
            [mos XMr$n pmos x$n b VCC VCC $pmos $units] \
            {*}[npn XQr$n x$n br$n er$n $reference_nx $reference_units] \
            [rppd XRe$n er$n VSS [dict get $values e$n] $width] \
            [rppd XRn$n x$n br$n [expr {$ratio * $rb}] $width] \
            [mim XCx$n x$n VSS $reference_mim] \
            [rppd XRb$n x$n b$n $rb $width]
    }
    return $lines
}

# The kit's models at a corner, its temperature and supply, and the coil
# models. corner is a corner dict of amires::size::corners.
proc amires::lna::header {corner} {
    set models [amires::device::models]
    return [list \
        ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerRES.lib res_[dict get $corner res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] metal_resistance=[dict get $corner metal_resistance]" \
        ".include [file join $amires::root models inductors.lib]"]
}

proc amires::lna::typ_corner {vdd} {
    return [dict create name typ process tt res typ cap typ hbt typ temp 27 vdd $vdd metal_resistance 1]
}

proc amires::lna::typ_header {vdd} {
    return [header [typ_corner $vdd]]
}

# THE SCHEMATIC
# The LVS deck's w, s, d and nr_r of a coil that is not drawn yet, from its
# geometry: a single ring's s is the gap between its leads
proc amires::lna::coil_deck {geometry} {
    set coil [dict get $geometry coil]
    set space [expr {[dict get $coil spacing] * 1e6}]
    if {[dict get $coil turns] == 1} {
        set space [expr {[amires::coil::metal [dict get $coil metal] space] + $amires::coil::clear}]
    }
    return [dict create w [expr {[dict get $coil width] * 1e6}] s $space d [expr {[dict get $coil diameter] * 1e6}] \
        nr_r [dict get $coil turns]]
}

# A coil of the input match: the record's L, with the Q and own
# capacitance of the coil model of its geometry
proc amires::lna::inductor {name a b record key} {
    set geometry [dict get $record $key]
    set model [dict get [amires::coil::inductor $geometry] model]
    dict set model l [dict get $geometry L]
    return [amires::netlist::line [list $name $a $b VSS inductor2] \
        [amires::netlist::inductor2 $model [coil_deck $geometry]]]
}

# The parts of a tank side that the schematic draws: the MIM (with the
# bank's capacitance at code until the bank is built) and the rppd, both
# to the load's common end. At a code under 8 the fixed MIM alone may be
# under the kit's smallest, and is then drawn at the smallest, which
# shifts that code a little less than a bank of its own would.
proc amires::lna::tank_side {name node side width {code 8}} {
    set smallest [amires::tank::cmim_farad [expr {[dict get $amires::tank::cmim min_side] * 1e-6}]]
    set c [expr {max($smallest, [dict get $side mim] + [dict get $side bank] * $code / 8.0)}]
    set lines [list [mim XC$name $node VCC $c]]
    if {[dict get $side rppd] > 0} {
        lappend lines [rppd XR$name $node VCC [dict get $side rppd] $width]
    }
    return $lines
}

# The device line of stage 2 or 3, with its collector at collector: the
# emitter on VSS, or on an rppd of the record's re (stage 3's
# degeneration, which lets its junction swing further before it
# compresses)
proc amires::lna::stage_device {record n collector} {
    variable degeneration_width
    if {![dict exists $record stage$n re]} {
        return [stage_npn $record $n $collector VSS]
    }
    return [list {*}[stage_npn $record $n $collector e$n] \
        [rppd XRd$n e$n VSS [dict get $record stage$n re] $degeneration_width]]
}

proc amires::lna::decoupling {name c} {
    variable decoupling_side
    set one [amires::tank::cmim_farad $decoupling_side]
    set count [expr {max(1, int(ceil($c / $one - 1e-9)))}]
    set side [amires::netlist::um $decoupling_side]
    return "$name VCC VSS cap_cmim w=$side l=$side[expr {$count > 1 ? " m=$count" : ""}]"
}

# The schematic. The options are for the sizing's own decks: match 0
# takes RFIN to the base of stage 1 through an ideal DC block in place of
# the match, and code sets every tank's bank capacitance.
proc amires::lna::text {record path {options {}}} {
    variable tank_rppd_width
    set options [dict merge {match 1 code 8} $options]
    set code [dict get $options code]
    set input [dict get $record input]
    lappend lines "* lna: the 28 GHz LNA, three npn13G2 stages with their loads and bias" \
        "* Written by amires netlist from [file tail $path]; edit the design record, not this file." \
        "* The trim banks are not built: each tank MIM holds its bank's capacitance at code 8." \
        ".subckt lna RFIN RFOUT VCC VSS"

    lappend lines "* STAGE 1"
    if {[dict get $options match]} {
        set match [dict get $record match]
        lappend lines [mim XCblock RFIN in [dict get $input block]]
        if {[dict get $match cin] > 0} {
            lappend lines [mim XCin in VSS [dict get $match cin]]
        }
        lappend lines [inductor XLg in b1 $record lg]
        if {[dict get $match cbase] > 0} {
            lappend lines [mim XCbase b1 VSS [dict get $match cbase]]
        }
    } else {
        lappend lines "Cport RFIN b1 [amires::tools::spice $amires::match::port_block]"
    }
    set damping [dict get $input damping]
    lappend lines "* Loss below the band, where the base has a negative resistance" \
        [rppd XRdamp b1 bd [dict get $damping r] $tank_rppd_width] [mim XCdamp bd VSS [dict get $damping c]] \
        {*}[stage_npn $record 1 c1 e1] [inductor XLe e1 VSS $record le]

    foreach n {1 2 3} {
        set load [dict get $record load$n]
        if {$n > 1} {
            set previous c[expr {$n - 1}]
            lappend lines "* STAGE $n" [mim XCc$n $previous b$n [dict get $record lna coupling]] \
                {*}[stage_device $record $n c$n]
        }
        set name [dict get $record stage$n load]
        if {$n < 3} {
            lappend lines "Xload$n c$n VCC s$n VSS $name" \
                {*}[tank_side ${n}p c$n [dict get $load side1] $tank_rppd_width $code]
        } else {
            lappend lines "Xload$n c$n VCC VSS $name" \
                {*}[tank_side ${n}p c$n [dict get $load side1] $tank_rppd_width $code] \
                [mim XCout c3 RFOUT [dict get $load match]]
        }
        if {$n < 3} {
            lappend lines {*}[tank_side ${n}s s$n [dict get $load side2] $tank_rppd_width $code]
        }
        lappend lines [decoupling XCd$n [dict get $record lna decoupling]]
    }

    lappend lines "* BIAS" {*}[bias_lines $record [dict get $record references]]
    lappend lines ".ends lna"
    return "[join $lines \n]\n"
}

proc amires::lna::write {record_path out} {
    set record [amires::record::sized $record_path]
    amires::tools::write_file $out [text $record $record_path]
    return $out
}

# BENCHES OUTSIDE SIGN-OFF
# A bench of benches/ as signoff runs it on the schematic: the corner's
# kit models, the coil models and the cells, then the bench with its
# includes from benches/ written in, and the given lines before its
# control block. corner is a corner dict of amires::size::corners.
proc amires::lna::bench_deck {bench corner {extra {}}} {
    lappend lines "* $bench at [dict get $corner name]" {*}[header $corner]
    foreach cell {xfmr1 xfmr2 ind3 lna} {
        lappend lines ".include [file join $amires::root cells $cell.spice]"
    }
    set body {}
    foreach line [lrange [split [amires::tools::read_file [file join $amires::root benches $bench.sp]] \n] 1 end] {
        if {[regexp {^\.include (benches/\S+)$} $line -> path]} {
            lappend body {*}[split [string trimright [amires::tools::read_file [file join $amires::root $path]]] \n]
        } else {
            lappend body $line
        }
    }
    set at [lsearch -exact $body .control]
    if {$at < 0} {
        error "benches/$bench.sp has no .control block"
    }
    return "[join [concat $lines [lrange $body 0 $at-1] $extra [lrange $body $at end]] \n]\n"
}

proc amires::lna::run_bench {folder bench corner {extra {}}} {
    amires::tools::spiceinit $folder
    return [amires::tools::ngspice $folder [bench_deck $bench $corner $extra]]
}
