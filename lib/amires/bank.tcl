namespace eval amires::bank {
    # The bank cells: load, side and the hot end in the LNA
    variable cells {
        bank1p {load 1 side 1 node c1}
        bank1s {load 1 side 2 node s1}
        bank2p {load 2 side 1 node c2}
        bank2s {load 2 side 2 node s2}
        bank3 {load 3 side 1 node c3}
    }
    variable ports {TOP B0 B1 B2 B3 VSS}
    variable bits 4
    # Least side of a unit MIM, m: 1.14 um (the kit's MIM.a) gives 1.2996
    # um2, under MIM.f's 1.30 um2
    variable min_side 1.15e-6
    # The frequency at which the record states each bank's C and Q
    variable frequency 28e9
    # The normalised bank of the sizing: its unit MIM, F
    variable reference 5e-15
}

proc amires::bank::names {} {
    variable cells
    return [dict keys $cells]
}

proc amires::bank::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no bank '$name'; known banks: [join [dict keys $cells] {, }]"
    }
    return [dict get $cells $name]
}

proc amires::bank::name_of {n side} {
    variable cells
    dict for {name cell} $cells {
        if {[dict get $cell load] == $n && [dict get $cell side] == $side} {
            return $name
        }
    }
    error "load $n has no bank on side $side"
}

# Side in m, on the grid, of a square unit MIM of capacitance c
proc amires::bank::unit_side {c} {
    variable min_side
    set area [dict get $amires::tank::cmim area]
    set p [expr {4 * [dict get $amires::tank::cmim perimeter]}]
    set a [amires::tank::snap [expr {(-$p + sqrt($p * $p + 4 * $area * $c)) / (2 * $area)}]]
    if {$a < $min_side * 1e6} {
        error "a unit MIM of [format %.2f [expr {$c * 1e15}]] fF needs a side of [format %.3f $a] um,\
            under the kit's [format %g [expr {$min_side * 1e6}]] um"
    }
    return [expr {$a * 1e-6}]
}

# THE DEVICES
# What a bank's lines need: the unit MIM's side, the unit switch's width,
# length and fingers, and the hold rhigh's width and length. design is the
# record's lna.bank, sizes one bank of the sized record's banks block.
proc amires::bank::devices {design sizes} {
    set switch [dict get $design switch]
    set hold [dict get $design hold]
    return [dict create side [dict get $sizes side] switch [dict get $sizes switch] length [dict get $switch l] \
        fingers [dict get $switch fingers] hold_w [dict get $hold width] hold_l [dict get $hold length]]
}

# Bit k holds 2^k unit MIMs, each in series with its unit switch. The
# switched node n<k> rests on the hold rhigh to VSS while the bit is off.
proc amires::bank::lines {devices {prefix ""}} {
    variable bits
    set um amires::netlist::um
    set side [$um [dict get $devices side]]
    set lines {}
    for {set k 0} {$k < $bits} {incr k} {
        set m [expr {1 << $k}]
        set many [expr {$m > 1 ? " m=$m" : ""}]
        lappend lines "XC$k TOP ${prefix}n$k cap_cmim w=$side l=$side$many" \
            "XM$k ${prefix}n$k B$k VSS VSS sg13_lv_nmos w=[$um [dict get $devices switch]]\
                l=[$um [dict get $devices length]] ng=[dict get $devices fingers]$many" \
            "XR$k ${prefix}n$k VSS VSS rhigh w=[$um [dict get $devices hold_w]] l=[$um [dict get $devices hold_l]]"
    }
    return $lines
}

proc amires::bank::subckt {name devices about} {
    variable ports
    return [concat [list "* $name: $about" ".subckt $name [join $ports]"] [lines $devices] [list ".ends $name"]]
}

proc amires::bank::about {name} {
    set cell [cell $name]
    set n [dict get $cell load]
    if {$n == 3} {
        return "4-bit trim bank of the stage-3 tank of the 28 GHz LNA"
    }
    return "4-bit trim bank of load $n's [expr {[dict get $cell side] == 1 ? "primary" : "secondary"}] of the 28 GHz LNA"
}

proc amires::bank::of {record name} {
    cell $name
    if {![dict exists $record banks $name]} {
        error "the record has no bank $name: run amires size"
    }
    return [devices [dict get $record lna bank] [dict get $record banks $name]]
}

proc amires::bank::write {name record_path out} {
    set record [amires::record::sized $record_path]
    set lines [subckt $name [of $record $name] [about $name]]
    set text "[lindex $lines 0]\n* Written by amires netlist from [file tail $record_path]; edit the design record, not this file.\n"
    append text [join [lrange $lines 1 end] \n]\n
    amires::tools::write_file $out $text
    return $out
}

# The bits of a code, B0 first
proc amires::bank::code_bits {code} {
    variable bits
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "a code of the $bits-bit bank is a whole number from 0 to [expr {(1 << $bits) - 1}], not '$code'"
    }
    set result {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend result [expr {($code >> $k) & 1}]
    }
    return $result
}

# A source's level for bit k of the deck's parameter code, at the supply
# when the bit is set
proc amires::bank::bit_level {k} {
    return "{vdd * (floor(code / [expr {1 << $k}]) - 2 * floor(code / [expr {1 << ($k + 1)}]))}"
}

# THE BANK ALONE
# C and Q at frequency of a bank driven at TOP, at the codes, with every
# bit's gate at the corner's supply: one ngspice run with alterparam and
# reset between the codes. Returns {code {C c Q q} ...}.
proc amires::bank::alone {devices corner codes folder {frequency ""}} {
    set log [amires::tools::ngspice_log {*}[alone_run $devices $corner $codes $folder $frequency]]
    return [alone_values $log $corner $codes $folder]
}

# Its run {folder deck}
proc amires::bank::alone_run {devices corner codes folder {frequency ""}} {
    variable bits
    if {$frequency eq ""} {
        set frequency $amires::bank::frequency
    }
    set lines [list "* amires: a trim bank alone at [dict get $corner name]" {*}[amires::lna::header $corner] \
        ".param code=[lindex $codes 0]"]
    lappend lines {*}[subckt bank $devices "the bank under test"] "Xbank top b0 b1 b2 b3 0 bank"
    for {set k 0} {$k < $bits} {incr k} {
        lappend lines "Vb$k b$k 0 dc [bit_level $k]"
    }
    lappend lines "Vtop top 0 dc 0 ac 1" ".control"
    set first 1
    foreach code $codes {
        code_bits $code
        if {!$first} {
            lappend lines "alterparam code=$code" "reset"
        }
        set first 0
        lappend lines "ac lin 1 $frequency $frequency" "let y$code = -i(Vtop)" \
            "let c$code = imag(y$code) / (2 * pi * $frequency)" "let q$code = imag(y$code) / real(y$code)" \
            "print c$code q$code"
    }
    lappend lines ".endc" ".end"
    amires::tools::spiceinit $folder
    return [list $folder "[join $lines \n]\n"]
}

# The figures of its log
proc amires::bank::alone_values {log corner codes folder} {
    set values [amires::tools::parse_values $log [file join $folder run.log]]
    set result {}
    foreach code $codes {
        foreach key {c q} {
            if {![dict exists $values $key$code]} {
                error "ngspice printed no $key$code for the bank at [dict get $corner name]"
            }
        }
        set c [dict get $values c$code]
        set q [dict get $values q$code]
        if {$c <= 0 || $q <= 0} {
            error "the bank at code $code at [dict get $corner name] reads C = $c and Q = $q"
        }
        dict set result $code [dict create C $c Q $q]
    }
    return $result
}
