namespace eval amires::netlist {
    # How far the coil model of the drawn geometry may stray from the record
    variable tolerance {L1 0.03 L2 0.03 k 0.05 L 0.03}
    variable blocks {
        xfmr1 {kind transformer ports {P VCC S VSS} pins {LA P LC VCC LB S SUB VSS}
            about "stage-1 transformer of the 28 GHz LNA"}
        xfmr2 {kind transformer ports {P VCC S VSS} pins {LA P LC VCC LB S SUB VSS}
            about "stage-2 transformer of the 28 GHz LNA"}
        tank1 {kind tank ports {P VCC S VSS} pins {LA P LC VCC LB S SUB VSS}
            about "stage-1 tank of the 28 GHz LNA"}
        ind3 {kind inductor ports {P VCC VSS} pins {LA P LB VCC SUB VSS}
            about "stage-3 inductor of the 28 GHz LNA"}
    }
}

proc amires::netlist::block {name} {
    variable blocks
    if {![dict exists $blocks $name]} {
        error "no block '$name'; known blocks: [join [dict keys $blocks] {, }]"
    }
    return [dict get $blocks $name]
}

# The record's load values against the model of the drawn coils
proc amires::netlist::traced {path name load model} {
    variable tolerance
    set pairs {L1 l1 L2 l2 k k}
    if {[dict exists $load coil]} {
        set pairs {L l}
    }
    foreach {key of} $pairs {
        set stated [dict get $load $key]
        set computed [dict get $model $of]
        if {abs($computed - $stated) > [dict get $tolerance $key] * $stated} {
            error "$path: $name.$key: the record states [amires::tools::spice $stated] but the drawn coils give\
                [amires::tools::spice $computed] (tolerance [expr {100 * [dict get $tolerance $key]}]%)"
        }
    }
}

# Instance values of a coil: the deck's w, s, d, nr_r of the drawn shapes,
# then the model of the drawn coils
proc amires::netlist::inductor3 {model deck} {
    return [concat [deck_values $deck] [inductor3_model $model]]
}

proc amires::netlist::inductor2 {model deck} {
    return [concat [deck_values $deck] [inductor2_model $model]]
}

proc amires::netlist::deck_values {deck} {
    set spice amires::tools::spice
    return [list \
        w [$spice [expr {[dict get $deck w] * 1e-6}]] \
        s [$spice [expr {[dict get $deck s] * 1e-6}]] \
        d [$spice [expr {[dict get $deck d] * 1e-6}]] \
        nr_r [dict get $deck nr_r] \
    ]
}

proc amires::netlist::inductor3_model {model} {
    set spice amires::tools::spice
    return [list \
        l1 [$spice [dict get $model l1]] \
        l2 [$spice [dict get $model l2]] \
        k [format %.4g [dict get $model k]] \
        q1 [format %.4g [dict get $model q1]] \
        q2 [format %.4g [dict get $model q2]] \
        f0 [$spice [dict get $model f0]] \
        csub1 [$spice [dict get $model csub1]] \
        csub2 [$spice [dict get $model csub2]] \
        tc1a [format %.4g [dict get $model tc1a]] \
        tc1b [format %.4g [dict get $model tc1b]] \
    ]
}

# The inductance goes as inductance=, because the sign-off's LVS reads an
# l= on a device as a drawn length (models/inductors.lib)
proc amires::netlist::inductor2_model {model} {
    set spice amires::tools::spice
    return [list \
        inductance [$spice [dict get $model l]] \
        q [format %.4g [dict get $model q]] \
        f0 [$spice [dict get $model f0]] \
        csub [$spice [dict get $model csub]] \
        tc1a [format %.4g [dict get $model tc1]] \
    ]
}

proc amires::netlist::line {words values} {
    set text [join $words]
    foreach {key value} $values {
        append text " $key=$value"
    }
    return $text
}

proc amires::netlist::measured {name} {
    set path [file join $amires::root build layout $name.measure]
    if {![file exists $path]} {
        error "$path is missing: build the layout first (amires layout $name)"
    }
    return [amires::tools::read_file $path]
}

# A length in m as a SPICE number in um, to 1 nm
proc amires::netlist::um {value} {
    set text [string trimright [format %.3f [expr {$value * 1e6}]] 0]
    return [string trimright $text .]u
}

# A cell's netlist and layout come from the drawing, and a primary inside
# the secondary is modelled only
proc amires::netlist::drawn {path name load} {
    if {[amires::coil::inside $load]} {
        error "$path: $name has its primary inside the secondary, which is modelled but not drawn;\
            its cell is written from the coil model (amires::circuit::load_cells), not from a layout"
    }
}

# The transformer block under a cell: the cell itself or the load of a tank
proc amires::netlist::load_of {record name} {
    if {[dict get [block $name] kind] eq "tank"} {
        return [dict get $record $name load]
    }
    return $name
}

# The kit devices of a tank, one line each, on the cell's pins
proc amires::netlist::tank_devices {record name} {
    set pins [dict get [block $name] pins]
    set devices [dict get [amires::tank::of $record $name] devices]
    set lines {}
    foreach side {1 2} hot {LA LB} {
        lappend lines "XC$side [dict get $pins $hot] [dict get $pins LC] cap_cmim\
            w=[um [dict get $devices $side cmim_w]] l=[um [dict get $devices $side cmim_l]]"
    }
    foreach side {1 2} hot {LA LB} {
        set device [dict get $devices $side]
        lappend lines "XR$side [dict get $pins $hot] [dict get $pins LC] [dict get $pins SUB] rppd\
            w=[um [dict get $device rppd_w]] l=[um [dict get $device rppd_l]]"
    }
    return $lines
}

proc amires::netlist::write {name record_path out} {
    if {$name eq "lna"} {
        return [amires::lna::write $record_path $out]
    }
    if {$name in [amires::bank::names]} {
        return [amires::bank::write $name $record_path $out]
    }
    set spec [block $name]
    set record [amires::record::read $record_path]
    set load_name [load_of $record $name]
    set load [dict get $record $load_name]
    drawn $record_path $load_name $load
    set inductor [expr {[dict get $spec kind] eq "inductor"}]
    if {$inductor} {
        set model [dict get [amires::coil::inductor $load] model]
    } else {
        set model [amires::coil::model $load]
    }
    traced $record_path $load_name $load $model
    set deck [dict get [measured $name] deck]
    set pins [dict get $spec pins]
    set text "* $name: [dict get $spec about]\n"
    append text "* Written by amires netlist from [file tail $record_path] and the drawn layout; edit the design record, not this file.\n"
    append text ".subckt $name [join [dict get $spec ports]]\n"
    if {$inductor} {
        append text [line [list XL1 [dict get $pins LA] [dict get $pins LB] [dict get $pins SUB] inductor2] \
            [inductor2 $model $deck]]\n
    } else {
        append text [line [list XT1 [dict get $pins LA] [dict get $pins LC] [dict get $pins LB] [dict get $pins SUB] inductor3] \
            [inductor3 $model $deck]]\n
    }
    if {[dict get $spec kind] eq "tank"} {
        append text [join [tank_devices $record $name] \n]\n
    }
    append text ".ends $name\n"
    amires::tools::write_file $out $text
    return $out
}
