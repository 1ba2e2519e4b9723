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
