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
        "# Sized record of the 28 GHz LNA, written by amires size from [file tail $design_path];" \
        "# edit that file and run make size, not this one." \
        "" [string trim [amires::record::text $design_path]] "" \
        "generated {by amires from [file tail $design_path]}" ""]
    lappend lines "# Z11 loads: the engine's k at xi = 1, the stagger's f0, and the model of" \
        "# the coils that the geometry search drew. Q1 and Q2 are each side's tank" \
        "# Q in the LNA, and C1 and C2 the whole tank capacitances at f0."
    foreach n {1 2} {
        set load [dict get $result load$n]
        set geometry [dict get $load found geometry]
        lappend lines "[dict get $load name] \{"
        foreach key {f0 L1 L2 k Q1 Q2 C1 C2} {
            lappend lines "    $key [number [dict get $load $key]]"
        }
        if {[dict exists $geometry arrangement]} {
            lappend lines "    arrangement [dict get $geometry arrangement]"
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
    lappend lines "" "# The trim banks: each unit MIM's side and each unit switch's width, and" \
        "# each bank's C and Q at 28 GHz at typ at codes 0, 8 and 15" "banks \{"
    dict for {name sizes} [dict get $result banks] {
        set words {}
        foreach key {side switch} {
            lappend words $key [amires::netlist::um [dict get $sizes $key]]
        }
        foreach key {C0 Q0 C8 Q8 C15 Q15} {
            lappend words $key [number [dict get $sizes $key]]
        }
        lappend lines "    $name {[join $words]}"
    }
    lappend lines "\}"
    set bias [dict get $result bias]
    lappend lines "" "# The source rppd of each stage's sink in ohm, found by ngspice at typ for the" \
        "# stage's ic" \
        "sinks {r1 [number [dict get $bias r1]] r2 [number [dict get $bias r2]] r3 [number [dict get $bias r3]]}"
    return "[join $lines \n]\n"
}
