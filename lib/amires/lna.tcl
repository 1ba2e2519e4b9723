namespace eval amires::lna {
    # Side of one MIM of a decoupling or bypass array and the rppd width of
    # the tanks, m
    variable array_side 30e-6
    variable tank_rppd_width 2e-6
    # Width of an emitter rppd of a few ohm, drawn as parallel units
    variable degeneration_width 10e-6
}

# The sink units of stage n: its current over one unit's, at least one
proc amires::lna::sink_units {record n} {
    set unit [dict get $record bias sink current]
    return [expr {max(1, int(round([dict get $record stage$n ic] / $unit)))}]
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

proc amires::lna::unit_names {name count} {
    if {$count == 1} {
        return [list $name]
    }
    set names {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend names ${name}_$i
    }
    return $names
}

# The sum of the units' collector currents, for a control block; path is
# the instance path down to the device (x1. inside a bench)
proc amires::lna::collector_current {path name count} {
    set terms [lmap unit [unit_names $name $count] {string cat "@q.$path[string tolower $unit].qnpn13g2\[ic\]"}]
    return "([join $terms { + }])"
}

# Stage n's device with its collector and emitter nodes, its units of equal
# emitters
proc amires::lna::stage_npn {record n collector emitter} {
    set units [stage_units $record $n]
    set nx [expr {[dict get $record stage$n nx] / $units}]
    return [lmap unit [unit_names XQ$n $units] {string cat "$unit $collector b$n $emitter VSS npn13G2 Nx=$nx"}]
}

proc amires::lna::mim {name a b c} {
    set side [amires::netlist::um [amires::tank::cmim_side $c]]
    return "$name $a $b cap_cmim w=$side l=$side"
}

proc amires::lna::mos {name kind d g s b size {m 1}} {
    set w [amires::netlist::um [dict get $size w]]
    set l [amires::netlist::um [dict get $size l]]
    set text "$name $d $g $s $b sg13_lv_$kind w=$w l=$l"
    if {$m > 1} {
        append text " m=$m"
    }
    return $text
}

# THE BIAS NETWORK
# Each stage's emitter current is forced by an NMOS sink, a copy of the
# master diode with its own source rppd, and each emitter is held at AC
# ground by a MIM (the node tail1 below Le for stage 1, tail2 and tail3 at
# the emitters of stages 2 and 3). The master current flows through an
# rppd from the node d, which a diode-connected npn13G2 holds one VBE
# above VSS, so it follows VCC only through the logarithm of the clamp's
# current. No node of the bias can rest without current, so it needs no
# start-up. Each stage's base is fed from VCC through Rb. values holds the
# sinks' source rppds r1 to r3.
proc amires::lna::bias_lines {record values} {
    set bias [dict get $record bias]
    set width [dict get $bias width]
    set master [dict get $bias master]
    set sink [dict get $bias sink]
    lappend lines "* Master, fed from one VBE above VSS" \
        [rppd XRv VCC d [dict get $bias clamp] $width] \
        "XQv d d VSS VSS npn13G2 Nx=1" \
        [rppd XRm d g [dict get $master r] $width] \
        [mos XMm nmos g g VSS VSS $master]
    foreach n {1 2 3} {
        lappend lines "* Sink of stage $n" \
            [mos XMe$n nmos tail$n g se$n VSS $sink [sink_units $record $n]] \
            [rppd XRs$n se$n VSS [dict get $values r$n] [dict get $sink width]] \
            [mim_array XCe$n tail$n VSS [dict get $bias bypass]] \
            [rppd XRb$n VCC b$n [dict get $bias rb] $width]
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

# The parts of a tank side that the schematic draws: the fixed MIM, the
# trim bank on the load's bits, and the rppd. The MIM and the rppd return
# to the load's common end, the bank's switches to VSS. A fixed MIM under
# the kit's smallest is drawn at the smallest, a little high. The sizing's
# own decks take an ideal bank (ideal holds the code): the fixed MIM with
# the bank's capacitance at that code, and no bank cell.
proc amires::lna::tank_side {name node side width bank n {ideal ""}} {
    set smallest [amires::tank::cmim_farad $amires::bank::min_side]
    set c [dict get $side mim]
    if {$ideal ne ""} {
        set c [expr {$c + [dict get $side bank] * $ideal / 8.0}]
    }
    set c [expr {max($smallest, $c)}]
    set lines [list "XC$name $node VCC cap_cmim w=[amires::netlist::um [amires::bank::unit_side $c]]\
        l=[amires::netlist::um [amires::bank::unit_side $c]]"]
    if {$ideal eq ""} {
        lappend lines "Xbank$name $node [join [bit_ports $n]] VSS $bank"
    }
    if {[dict get $side rppd] > 0} {
        lappend lines [rppd XR$name $node VCC [dict get $side rppd] $width]
    }
    return $lines
}

# THE TRIM PORTS
# Tn_k is bit k of load n's code, active high at VCC
proc amires::lna::bit_ports {n} {
    return [lmap k {0 1 2 3} {string cat T${n}_ $k}]
}

# The trim ports come with the bank cells: while the LNA holds ideal banks
# it has none
proc amires::lna::ports {} {
    if {$amires::circuit::ideal_banks} {
        return {RFIN RFOUT VCC VSS}
    }
    return [list RFIN RFOUT VCC VSS {*}[bit_ports 1] {*}[bit_ports 2] {*}[bit_ports 3]]
}

# The LNA instance X1 in a bench, its trim ports on nodes t1_0 and on
proc amires::lna::instance {} {
    return [join [list X1 {*}[string tolower [ports]] lna]]
}

# Sources that hold the trim ports at codes: one code for every load, or a
# dict of load and code. A bit that is set sits at the corner's supply.
proc amires::lna::code_sources {codes} {
    if {[llength [ports]] == 4} {
        return {}
    }
    if {[llength $codes] == 1} {
        set codes [dict create 1 $codes 2 $codes 3 $codes]
    }
    set lines {}
    foreach n {1 2 3} {
        if {![dict exists $codes $n]} {
            error "no code for load $n in '$codes'"
        }
        foreach bit [amires::bank::code_bits [dict get $codes $n]] port [bit_ports $n] {
            set node [string tolower $port]
            lappend lines "V$node $node vss dc [expr {$bit ? "{vdd}" : 0}]"
        }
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
        return [stage_npn $record $n $collector tail$n]
    }
    return [list {*}[stage_npn $record $n $collector e$n] \
        [rppd XRd$n e$n tail$n [dict get $record stage$n re] $degeneration_width]]
}

# At least c as MIMs of the largest side
proc amires::lna::mim_array {name a b c} {
    variable array_side
    set one [amires::tank::cmim_farad $array_side]
    set count [expr {max(1, int(ceil($c / $one - 1e-9)))}]
    set side [amires::netlist::um $array_side]
    return "$name $a $b cap_cmim w=$side l=$side[expr {$count > 1 ? " m=$count" : ""}]"
}

# The schematic. The options are for the sizing's own decks: match 0
# takes RFIN to the base of stage 1 through an ideal DC block in place of
# the match, and ideal, a code, puts ideal banks at that code in place of
# the bank cells ("" for the cells). While the bank cells are not placed,
# ideal is 8 unless given.
proc amires::lna::text {record path {options {}}} {
    variable tank_rppd_width
    set options [dict merge [dict create match 1 ideal [expr {$amires::circuit::ideal_banks ? 8 : ""}]] $options]
    set ideal [dict get $options ideal]
    set input [dict get $record input]
    lappend lines "* lna: the 28 GHz LNA, three npn13G2 stages with their loads and bias" \
        "* Written by amires netlist from [file tail $path]; edit the design record, not this file."
    if {$ideal ne ""} {
        lappend lines "* The bank cells are not placed yet: each tank MIM holds its bank's capacitance at code $ideal."
    }
    lappend lines ".subckt lna [join [ports]]"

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
        {*}[stage_npn $record 1 c1 e1] [inductor XLe e1 tail1 $record le]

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
                {*}[tank_side ${n}p c$n [dict get $load side1] $tank_rppd_width [amires::bank::name_of $n 1] $n $ideal]
        } else {
            lappend lines "Xload$n c$n VCC VSS $name" \
                {*}[tank_side ${n}p c$n [dict get $load side1] $tank_rppd_width [amires::bank::name_of $n 1] $n $ideal] \
                [mim XCout c3 RFOUT [dict get $load match]]
        }
        if {$n < 3} {
            lappend lines {*}[tank_side ${n}s s$n [dict get $load side2] $tank_rppd_width [amires::bank::name_of $n 2] $n $ideal]
        }
        lappend lines [mim_array XCd$n VCC VSS [dict get $record lna decoupling]]
    }

    lappend lines "* BIAS" {*}[bias_lines $record [dict get $record sinks]]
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
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names] lna] {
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
