namespace eval amires::range {
    # Each side's impedance from 12 to 60 GHz, every 60 MHz
    variable sweep {start 12e9 stop 60e9 points 801}
    variable codes {0 8 15}
}

# THE NETLIST WITH ONE LOAD UNCOUPLED
# The transformer cell of load n with its inductor3's k at 0, so that
# each side of it resonates on its own, as the in-circuit load check
# measures it
proc amires::range::uncoupled {text cell} {
    set lines {}
    set inside 0
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {\sinductor3\s} $line]} {
            if {![regsub -nocase {\sk=\S+} $line " k=0" line]} {
                error "the inductor3 of $cell states no k"
            }
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "the netlist holds $changed inductor3 lines in a subckt $cell, not one"
    }
    return [join $lines \n]
}

# THE DECK OF ONE SIDE
# 1 A into the side's hot end from VCC, every bank at each of the codes in
# turn in one session, with alterparam and reset between them
proc amires::range::deck {header netlist node extra} {
    variable sweep
    variable codes
    set supply [string trimright [amires::tools::read_file [file join $amires::root benches supply.inc]]]
    lappend lines "* range bench: the impedance at $node at codes [join $codes {, }]" ".include $header" \
        ".include $netlist" $supply [amires::lna::instance] "Vsupply vcc_board 0 dc {vdd}" \
        "Rsource rfin vss 50" "Rload rfout vss 50" ".param code=[lindex $codes 0]" "Iprobe vcc x1.$node dc 0 ac 1"
    foreach n {1 2 3} {
        foreach k {0 1 2 3} {
            lappend lines "Vt${n}_$k t${n}_$k vss dc [amires::bank::bit_level $k]"
        }
    }
    lappend lines {*}$extra ".control" "set wr_singlescale"
    set first 1
    foreach code $codes {
        if {!$first} {
            lappend lines "alterparam code=$code" "reset"
        }
        set first 0
        lappend lines "ac lin [dict get $sweep points] [dict get $sweep start] [dict get $sweep stop]" \
            "let z$code = v(x1.$node) - v(vcc)" "wrdata z$code.data z$code"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# f0 of a side from its impedance file, as the in-circuit check measures it
proc amires::range::f0 {path} {
    variable sweep
    set rows [amires::measure::read_table $path 3 "'frequency re im'" "the impedance"]
    if {[llength $rows] != [dict get $sweep points]} {
        error "$path: [llength $rows] frequencies, not [dict get $sweep points]"
    }
    return [dict get [amires::circuit::resonance_of $rows] f0]
}

# The shifts of every side from code 8: up is f0 at code 0 over f0 at
# code 8, less 1, and down is 1 less f0 at code 15 over f0 at code 8, in
# percent. The figures are the least over the sides.
proc amires::range::figures {f0s} {
    set result {}
    set ups {}
    set downs {}
    dict for {name codes} $f0s {
        foreach code {0 8 15} {
            if {![dict exists $codes $code]} {
                error "no f0 of $name at code $code"
            }
        }
        set up [expr {100 * ([dict get $codes 0] / [dict get $codes 8] - 1)}]
        set down [expr {100 * (1 - [dict get $codes 15] / [dict get $codes 8])}]
        dict set result ${name}_f0_ghz [expr {[dict get $codes 8] * 1e-9}]
        dict set result ${name}_up_pct $up
        dict set result ${name}_down_pct $down
        lappend ups $up
        lappend downs $down
    }
    if {![llength $ups]} {
        error "no side was measured"
    }
    dict set result up_pct [tcl::mathfunc::min {*}$ups]
    dict set result down_pct [tcl::mathfunc::min {*}$downs]
    return $result
}

# THE BENCH
# Under signoff: each side of each load in the LNA of the sign-off's
# netlist, that load uncoupled, with the wiring of a sized record
proc amires::range::run {{wiring ""}} {
    set env [amires::bench::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
    set folder [dict get $env SIGNOFF_DIR]
    set text [amires::tools::read_file [dict get $env SIGNOFF_NETLIST]]
    set extra [amires::bench::wiring $wiring]
    set f0s {}
    foreach entry $amires::circuit::sides {
        lassign $entry n side node
        set name [expr {$n == 3 ? "load3" : "load${n}_[expr {$side == 1 ? "primary" : "secondary"}]"}]
        set work [file join $folder $node]
        amires::tools::spiceinit $work
        set netlist [file join $work netlist.spice]
        if {$n < 3} {
            amires::tools::write_file $netlist "[uncoupled $text xfmr$n]\n"
        } else {
            amires::tools::write_file $netlist $text
        }
        amires::tools::ngspice_log $work [deck [dict get $env SIGNOFF_HEADER] $netlist $node $extra]
        foreach code $amires::range::codes {
            dict set f0s $name $code [f0 [file join $work z$code.data]]
        }
    }
    set figures [figures $f0s]
    return [join [lmap {key value} $figures {format "%s = %.6g" $key $value}] \n]
}
