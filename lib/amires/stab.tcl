namespace eval amires::stab {
    # KICKS
    # 100 uA for 2 ps, so that the kick's spectrum is flat well past
    # 100 GHz. Kicks follow each other every spacing seconds; the early
    # window opens with the kick, the late window closes before the next.
    variable kick {current 100u rise 1p width 2p}
    variable spacing 2e-9
    variable first 0.1e-9
    variable window 0.5e-9
    variable step 0.5e-12
    # A kick decays when its largest late swing is under this share of its
    # largest early swing, and either still falls from the window before
    # or lies under the floor's share of the early swing, where only the
    # simulator's own error is left
    variable decay 0.1
    variable floor 1e-4

    # Where the LNA is kicked (current into the node, returning through
    # the other) and what is watched, each node against its own return
    variable kicks {
        rfin {vss rfin}
        rfout {vss rfout}
        c1 {vcc x1.c1}
        c2 {vcc x1.c2}
        c3 {vcc x1.c3}
    }
    variable watched {
        rfin {rfin vss}
        rfout {rfout vss}
        c1 {x1.c1 vcc}
        s1 {x1.s1 vcc}
        c2 {x1.c2 vcc}
        s2 {x1.s2 vcc}
        c3 {x1.c3 vcc}
        supply {vcc vss}
    }
}

# THE KICK DECK
# circuit holds the deck's lines up to .control. Each kick k prints
# early_k_node, middle_k_node and late_k_node, the peak-to-peak swing of
# every watched node in the three windows.
proc amires::stab::kick_deck {title circuit kicks watched} {
    variable kick
    variable spacing
    variable first
    variable window
    variable step
    if {![llength $kicks] || ![llength $watched]} {
        error "a kick deck needs at least one kick and one watched node"
    }
    set lines [list "* $title" {*}$circuit]
    set k 0
    foreach {name pins} $kicks {
        lassign $pins from into
        set start [expr {$first + $k * $spacing}]
        lappend lines [format "Ikick_%s %s %s dc 0 pulse(0 %s %.6g %s %s %s 1)" $name $from $into \
            [dict get $kick current] $start [dict get $kick rise] [dict get $kick rise] [dict get $kick width]]
        incr k
    }
    set stop [expr {$first + $k * $spacing}]
    lappend lines ".control" [format "tran %s %.6g 0 %s" [amires::tools::spice $step] $stop [amires::tools::spice $step]]
    foreach {node pins} $watched {
        lassign $pins plus minus
        lappend lines [expr {$minus eq "0" ? "let d_$node = v($plus)" : "let d_$node = v($plus) - v($minus)"}]
    }
    set printed {}
    set k 0
    foreach {name pins} $kicks {
        set start [expr {$first + $k * $spacing}]
        set end [expr {$start + $spacing}]
        foreach {node pins} $watched {
            lappend lines [format "meas tran early_%s_%s pp d_%s from=%.6g to=%.6g" $name $node $node \
                $start [expr {$start + $window}]]
            lappend lines [format "meas tran middle_%s_%s pp d_%s from=%.6g to=%.6g" $name $node $node \
                [expr {$end - 2 * $window}] [expr {$end - $window}]]
            lappend lines [format "meas tran late_%s_%s pp d_%s from=%.6g to=%.6g" $name $node $node \
                [expr {$end - $window}] $end]
            lappend printed early_${name}_$node middle_${name}_$node late_${name}_$node
        }
        incr k
    }
    foreach name $printed {
        lappend lines "print $name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# THE JUDGEMENT
# For each kick, the largest swing of the watched nodes in each window;
# every swing must be printed
proc amires::stab::swings {printed kicks watched} {
    set result {}
    foreach {name pins} $kicks {
        set largest {early 0.0 middle 0.0 late 0.0}
        foreach {node pins} $watched {
            foreach window {early middle late} {
                set key ${window}_${name}_$node
                if {![dict exists $printed $key]} {
                    error "the kick run printed no $key"
                }
                set value [dict get $printed $key]
                if {$value < 0} {
                    error "$key is a negative swing: $value"
                }
                dict set largest $window [expr {max([dict get $largest $window], $value)}]
            }
        }
        if {[dict get $largest early] <= 0} {
            error "the kick $name moved no watched node"
        }
        dict set result $name $largest
    }
    return $result
}

proc amires::stab::decays {swings} {
    variable decay
    variable floor
    if {![dict size $swings]} {
        error "no kick was judged"
    }
    dict for {name swing} $swings {
        dict with swing {}
        if {!($late < $decay * $early && ($late < $middle || $late < $floor * $early))} {
            return 0
        }
    }
    return 1
}

# The largest late swing over the early one, of any kick
proc amires::stab::ratio {swings} {
    return [tcl::mathfunc::max {*}[lmap swing [dict values $swings] {
        expr {[dict get $swing late] / [dict get $swing early]}
    }]]
}

# THE LNA KICKED
# The rf bench's circuit with 50 ohm at both ports, returned to the chip's
# VSS as in the benches, or to another node such as the board's ground
proc amires::stab::circuit {header netlist extra {ground vss}} {
    set port $amires::bench::port
    return [concat [amires::bench::circuit $header $netlist] \
        [list "Rsource rfin $ground $port" "Rload rfout $ground $port"] $extra]
}

proc amires::stab::kick_swings {folder circuit} {
    variable kicks
    variable watched
    amires::tools::spiceinit $folder
    set printed [amires::tools::ngspice $folder \
        [kick_deck "stab bench of the lna: current kicks from the operating point" $circuit $kicks $watched]]
    return [swings $printed $kicks $watched]
}

# THE STAB BENCH
# The rf bench's circuit with 50 ohm ports to the chip's VSS, kicked at
# each port and collector from the operating point, then the .sp of the
# rf bench at the nominal tuning. mu_nominal is 0 when a kick does not
# decay.
proc amires::stab::run {{wiring ""}} {
    set env [amires::bench::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}]
    set folder [dict get $env SIGNOFF_DIR]
    set extra [amires::bench::wiring $wiring]
    set swings [kick_swings [file join $folder kicks] \
        [circuit [dict get $env SIGNOFF_HEADER] [dict get $env SIGNOFF_NETLIST] $extra]]
    set decay [decays $swings]

    set sweep_folder [file join $folder sweep]
    amires::tools::spiceinit $sweep_folder
    amires::tools::ngspice_log $sweep_folder \
        [amires::bench::rf_deck [dict get $env SIGNOFF_HEADER] [dict get $env SIGNOFF_NETLIST] $extra]
    set mu [dict get [amires::bench::rf_figures [amires::bench::read_sp [file join $sweep_folder rf.data]] \
        [dict get $env SIGNOFF_TEMP]] mu_min]
    set lines [list "kicks_decay = $decay" [format "mu_nominal = %.6g" [expr {$decay ? $mu : 0}]] \
        [format "kick_ratio_max = %.6g" [ratio $swings]]]
    return [join $lines \n]
}
