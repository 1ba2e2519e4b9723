namespace eval amires::lna {
    # Bias search at typ, by count
    variable bias_steps 8
    variable bias_tolerance 0.005
    # A sink's source rppd is no smaller than this, ohm
    variable sink_floor 2.0
}

# The bias network with the three stages' devices, collectors at VCC and
# Le in stage 1's emitter, at typ: prints each stage's collector current
proc amires::lna::bias_deck {record values} {
    lappend lines "* amires size: bias of the three stages at typ" \
        {*}[typ_header [dict get $record lna vcc]] \
        {*}[bias_lines $record $values] \
        {*}[stage_npn $record 1 VCC e1] \
        [inductor XLe e1 tail1 $record le]
    foreach n {2 3} {
        lappend lines {*}[stage_device $record $n VCC]
    }
    lappend lines "Vcc VCC 0 dc [dict get $record lna vcc]" "Vss VSS 0 dc 0" \
        ".control" "op"
    foreach n {1 2 3} {
        lappend lines "let ic$n = [collector_current {} XQ$n [stage_units $record $n]]" "print ic$n"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# The sinks' source rppds that set each stage's current at typ: a secant
# on log(ic) against each rppd, all three stages in one ngspice run per
# step, by count. The record must hold le, the geometry of Le.
proc amires::lna::bias_search {record folder} {
    variable bias_steps
    variable bias_tolerance
    variable sink_floor
    # First guess: 45 mV across each source rppd
    set values {}
    foreach n {1 2 3} {
        dict set values r$n [expr {0.045 / [dict get $record stage$n ic]}]
    }
    set history {}
    for {set step 0} {$step < $bias_steps} {incr step} {
        set work [file join $folder bias-$step]
        amires::tools::spiceinit $work
        set printed [amires::tools::ngspice $work [bias_deck $record $values]]
        set worst 0.0
        set next $values
        foreach n {1 2 3} {
            if {![dict exists $printed ic$n]} {
                error "the bias run in $work printed no current of stage $n"
            }
            set ic [dict get $printed ic$n]
            set target [dict get $record stage$n ic]
            if {$ic <= 0} {
                error "stage $n carries no current in the bias run in $work"
            }
            set miss [expr {log($ic / $target)}]
            set worst [expr {max($worst, abs($miss))}]
            set r [dict get $values r$n]
            dict set values ic$n $ic
            # A stage already within the tolerance keeps its rppd. Its
            # secant would divide the simulator's noise by a step of
            # milliohms, and once threw a resistor to its floor.
            if {abs($miss) <= $bias_tolerance} {
                dict unset history $n
                continue
            }
            # The current falls as the rppd grows; half the sink's drive
            # is taken to drop across it at first
            set slope [expr {-1.0 / (2.0 * $r)}]
            if {[dict exists $history $n]} {
                lassign [dict get $history $n] r0 miss0
                if {abs($r - $r0) > 1e-6 && ($miss - $miss0) / ($r - $r0) < 0} {
                    set slope [expr {($miss - $miss0) / ($r - $r0)}]
                }
            }
            dict set history $n [list $r $miss]
            dict set next r$n [expr {max($sink_floor, $r - $miss / $slope)}]
        }
        if {$worst <= $bias_tolerance} {
            return [dict merge $values [dict create steps [expr {$step + 1}]]]
        }
        set reached [join [lmap n {1 2 3} {amires::tools::spice [dict get $values ic$n]}] ", "]
        set values $next
    }
    error "the bias search did not set the stage currents within [expr {100 * $bias_tolerance}]% in $bias_steps\
        runs; the last run gave $reached A"
}
