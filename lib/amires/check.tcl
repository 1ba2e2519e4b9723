namespace eval amires::check {
    # One 5 nm grid step, with room for rounding
    variable step 0.0051
    # Model values of the netlist against the drawn coils
    variable model_tolerance 0.01
}

# The inductor3 (or inductor2) instance of a netlist as a dict of its values
proc amires::check::instance {path {device inductor3}} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set nodes [dict get {inductor2 3 inductor3 4} $device]
    set pattern [string map [list NODES $nodes DEVICE $device] {^X\S*(\s+\S+){NODES}\s+DEVICE((\s+\S+=\S+)*)\s*$}]
    set found {}
    foreach line [split [amires::tools::read_file $path] \n] {
        if {[regexp -nocase $pattern $line -> - values]} {
            lappend found $values
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] $device instances, not 1"
    }
    set result {}
    foreach pair [lindex $found 0] {
        lassign [split $pair =] key value
        if {[catch {amires::record::number $value} number]} {
            error "$path: $key: $number"
        }
        dict set result $key $number
    }
    return $result
}

proc amires::check::near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Compares the drawn coils with the record, and the netlist's instance with
# the model and the deck values of the drawn coils. Returns the report lines
# and whether every comparison held.
proc amires::check::layout {name record_path gds netlist} {
    variable step
    variable model_tolerance
    if {$name in [amires::bank::names]} {
        return [bank $name $record_path $gds $netlist]
    }
    set lines {}
    set ok 1
    set record [amires::record::read $record_path]
    set load [dict get $record [amires::netlist::load_of $record $name]]
    amires::netlist::drawn $record_path [amires::netlist::load_of $record $name] $load
    set measured [amires::tools::run_python measure.py $gds $name]
    set drawn [dict get $measured coils]
    if {[dict get [amires::netlist::block $name] kind] eq "inductor"} {
        set device inductor2
        set sides {coil}
        set compared {inductance l q q csub csub tc1a tc1 f0 f0}
    } else {
        set device inductor3
        set sides {primary secondary}
        set compared {l1 l1 l2 l2 k k q1 q1 q2 q2 csub1 csub1 csub2 csub2}
    }
    if {[llength $drawn] != [llength $sides]} {
        return [list [list "coils: the layout has [llength $drawn] coils, the record [llength $sides]"] 0]
    }
    set geometry $load
    foreach side $sides coil $drawn {
        set want [dict get $load $side]
        foreach key {turns width spacing diameter} {
            set stated [dict get $want $key]
            set got [dict get $coil $key]
            if {$key eq "turns"} {
                set good [expr {$stated == $got}]
                set text "$got against $stated"
            } else {
                set stated [expr {$stated * 1e6}]
                if {$key eq "spacing" && [dict get $want turns] == 1} {
                    continue
                }
                set good [near $got $stated $step]
                if {$key eq "width"} {
                    set good [expr {$good && [near [dict get $coil narrowest] $stated $step]}]
                }
                if {$key eq "spacing"} {
                    set good [expr {$good && [near [dict get $coil closest] $stated $step]}]
                }
                set text "[format %.3f $got] um against [format %.3f $stated] um"
            }
            lappend lines "$side.$key: [expr {$good ? {ok} : {FAIL}}] $text"
            set ok [expr {$ok && $good}]
            dict set geometry $side $key [expr {$key eq "turns" ? $got : $got * 1e-6}]
        }
    }

    # The model values of the instance must be those of the drawn coils
    set values [instance $netlist $device]
    if {$device eq "inductor2"} {
        set model [dict get [amires::coil::inductor $geometry] model]
    } else {
        set model [amires::coil::model $geometry]
    }
    if {$device eq "inductor2" && [dict exists $values l]} {
        lappend lines "instance.l: FAIL the sign-off's LVS reads l= as a drawn length; give inductance="
        set ok 0
    }
    foreach {key of} $compared {
        if {![dict exists $values $key]} {
            lappend lines "instance.$key: FAIL missing in $netlist"
            set ok 0
            continue
        }
        set got [dict get $values $key]
        set want [dict get $model $of]
        set good [expr {abs($got - $want) <= $model_tolerance * abs($want)}]
        lappend lines "instance.$key: [expr {$good ? {ok} : {FAIL}}] [format %.4g $got] against [format %.4g $want] of the drawn coils"
        set ok [expr {$ok && $good}]
    }
    set deck [dict get $measured deck]
    set good [expr {[dict get $deck device] eq $device}]
    lappend lines "deck.device: [expr {$good ? {ok} : {FAIL}}] [dict get $deck device] against $device"
    set ok [expr {$ok && $good}]
    foreach key {w s d nr_r} {
        set got [expr {[dict get $values $key] * ($key eq "nr_r" ? 1 : 1e6)}]
        set want [dict get $deck $key]
        set good [expr {abs($got - $want) <= 0.001 * abs($want) + 1e-9}]
        lappend lines "deck.$key: [expr {$good ? {ok} : {FAIL}}] [format %.4g $got] against [format %.4g $want] measured as the deck measures"
        set ok [expr {$ok && $good}]
    }
    return [list $lines $ok]
}

# THE BANK CELLS
proc amires::check::verdict {good} {
    return [expr {$good ? "ok" : "FAIL"}]
}

# How many of a list of {w l ...} there are, and their distinct sizes in um
proc amires::check::drawn {items} {
    if {![llength $items]} {
        return none
    }
    set found {}
    foreach item $items {
        lassign $item w l
        set text "[format %.3f $w] x [format %.3f $l]"
        if {$text ni $found} {
            lappend found $text
        }
    }
    return "[llength $items] of [join $found {, }] um"
}

# Compares each bit's drawn MIMs, switches and hold rhigh, traced from its
# gate pin, with the record, and the netlist's devices with the record's.
# A switch's fingers can't be told apart where units share a diffusion, so
# the count of switches is the count of fingers over the record's fingers.
proc amires::check::bank {name record_path gds netlist} {
    variable step
    set devices [amires::bank::of [amires::record::read $record_path] $name]
    set side [expr {[dict get $devices side] * 1e6}]
    set fingers [dict get $devices fingers]
    set finger [expr {[dict get $devices switch] * 1e6 / $fingers}]
    set length [expr {[dict get $devices length] * 1e6}]
    set hold_w [expr {[dict get $devices hold_w] * 1e6}]
    set hold_l [expr {[dict get $devices hold_l] * 1e6}]
    set measured [amires::tools::run_python measure.py --bank $gds $name]
    set lines {}
    set ok 1

    set bits $amires::bank::bits
    for {set k 0} {$k < $bits} {incr k} {
        set units [expr {1 << $k}]
        if {![dict exists $measured bits B$k]} {
            lappend lines "bit$k: FAIL no pin B$k"
            set ok 0
            continue
        }
        set bit [dict get $measured bits B$k]
        if {[dict get $bit nodes] != 1} {
            lappend lines "bit$k: FAIL the switches on B$k reach [dict get $bit nodes] nodes besides VSS, not 1"
            set ok 0
            continue
        }

        # MIMs
        set mims [dict get $bit mims]
        set good [expr {[llength $mims] == $units}]
        set off 0
        foreach mim $mims {
            lassign $mim w l on_top
            set good [expr {$good && [near $w $side $step] && [near $l $side $step]}]
            incr off [expr {!$on_top}]
        }
        set text "[drawn $mims] against $units of [format %.3f $side] um square"
        if {$off} {
            set good 0
            append text ", $off with the top plate off TOP"
        }
        lappend lines "bit$k.mim: [verdict $good] $text"
        set ok [expr {$ok && $good}]

        # Switches
        set fingers_drawn [dict get $bit fingers]
        set good [expr {[llength $fingers_drawn] == $fingers * $units}]
        set off 0
        foreach one $fingers_drawn {
            lassign $one w l on_vss
            set good [expr {$good && [near $w $finger $step] && [near $l $length $step]}]
            incr off [expr {!$on_vss}]
        }
        set text "[drawn $fingers_drawn] against $units x $fingers fingers of\
            [format %.3f $finger] x [format %.3f $length] um"
        if {$off} {
            set good 0
            append text ", $off with no side on VSS"
        }
        lappend lines "bit$k.switch: [verdict $good] $text"
        set ok [expr {$ok && $good}]

        # Hold
        set holds [dict get $bit holds]
        set good [expr {[llength $holds] == 1}]
        foreach hold $holds {
            lassign $hold w l on_vss
            set good [expr {$good && [near $w $hold_w $step] && [near $l $hold_l $step] && $on_vss}]
        }
        lappend lines "bit$k.hold: [verdict $good] [drawn $holds] against 1 of\
            [format %.3f $hold_w] x [format %.3f $hold_l] um, the other end on VSS"
        set ok [expr {$ok && $good}]
    }

    # Devices on no bit
    set all [expr {(1 << $bits) - 1}]
    lassign [lmap key {mims fingers holds} {dict get $measured $key}] all_mims all_fingers all_holds
    set good [expr {$all_mims == $all && $all_fingers == $fingers * $all && $all_holds == $bits}]
    lappend lines "cell: [verdict $good] $all_mims MIMs, $all_fingers fingers and $all_holds rhighs against $all,\
        [expr {$fingers * $all}] and $bits"
    set ok [expr {$ok && $good}]

    # The netlist's devices must be the record's
    if {![file exists $netlist]} {
        error "$netlist is missing"
    }
    set written {}
    foreach line [split [amires::tools::read_file $netlist] \n] {
        if {[string match X* $line]} {
            lappend written [join $line]
        }
    }
    set stated [lmap line [amires::bank::lines $devices] {join $line}]
    set good [expr {$written eq $stated}]
    if {$good} {
        lappend lines "netlist: ok the [llength $stated] devices of [file tail $netlist] are the record's"
    } else {
        set index 0
        while {[lindex $written $index] eq [lindex $stated $index]} {
            incr index
        }
        lappend lines "netlist: FAIL [file tail $netlist] has '[lindex $written $index]' where the record gives\
            '[lindex $stated $index]'"
    }
    set ok [expr {$ok && $good}]
    return [list $lines $ok]
}
