# What moves the band's edges: each stage current alone, all three
# together, and load 1's and load 2's f0 alone, on the LNA of the sized
# record at typ. Writes reports/band_edges.md. Run from the project's
# root: tclsh benches/band_edges.tcl
source [file join [file dirname [info script]] study.tcl]

set record [amires::record::sized designs/lna28.sized.tcl]
set corners [amires::size::corners signoff/lna.limits.toml]
set typ [dict get $corners typ]
set folder [file join $root build study band_edges]
file delete -force $folder
set steps {-0.2 -0.1 0.1 0.2}
set f0_moves {-0.03 0.03}

# THE RF FIGURES
# The rf bench's .sp from 1 to 100 GHz with noise, on the circuit of the
# sizing's decks (the record's coil models and wiring, every bank at code
# 8), and its figures
proc rf_figures {record corner folder} {
    set sweep $amires::bench::sweep
    set control [list "sp lin [dict get $sweep points] [dict get $sweep start] [dict get $sweep stop] 1" \
        "set wr_singlescale" "wrdata rf.data s_1_1 s_1_2 s_2_1 s_2_2 nf"]
    amires::tools::spiceinit $folder
    amires::tools::ngspice_log $folder [amires::circuit::deck $record $corner "rf figures" {sp 1} {} $control]
    return [amires::bench::rf_figures [amires::bench::read_sp [file join $folder rf.data]] [dict get $corner temp]]
}

# LOAD 1 AT ITS HOT END
# The largest |Z| at stage 1's collector with the load coupled, as the
# LNA presents it, and the primary's resonance by the in-circuit check's
# measure (the load uncoupled)
proc load1_figures {record corner folder} {
    set rows [amires::circuit::impedance $record $corner [file join $folder coupled] c1 {}]
    set peak [lindex $rows 0]
    foreach row $rows {
        if {hypot([lindex $row 1], [lindex $row 2]) > hypot([lindex $peak 1], [lindex $peak 2])} {
            set peak $row
        }
    }
    set resonance [amires::circuit::resonance_of [amires::circuit::impedance $record $corner \
        [file join $folder uncoupled] c1 {zero 1}]]
    return [dict create peak [lindex $peak 0] z_peak [expr {hypot([lindex $peak 1], [lindex $peak 2])}] \
        f0 [dict get $resonance f0]]
}

# A side's f0 by the in-circuit check's measure
proc side_f0 {record corner folder n node} {
    set rows [amires::circuit::impedance $record $corner $folder $node [dict create zero $n]]
    return [dict get [amires::circuit::resonance_of $rows] f0]
}

# One variant of the record: its RF figures, load 1's, and the f0 of
# each side of load 2
proc variant {record corner folder} {
    return [dict merge [rf_figures $record $corner [file join $folder rf]] \
        [load1_figures $record $corner [file join $folder load1]] \
        [dict create f2p [side_f0 $record $corner [file join $folder load2p] 2 c2] \
            f2s [side_f0 $record $corner [file join $folder load2s] 2 s2]]]
}

# THE STAGE CURRENTS
# The sinks' source rppds for the currents given, by the sizing's own
# bias search (collectors at VCC), and the currents it reached
proc with_currents {record currents folder} {
    foreach n {1 2 3} {
        dict set record stage$n ic [dict get $currents $n]
    }
    set values [amires::lna::bias_search $record $folder]
    dict set record sinks [dict filter $values key r1 r2 r3]
    return [list $record [dict create 1 [dict get $values ic1] 2 [dict get $values ic2] 3 [dict get $values ic3]]]
}

# A LOAD'S F0
# Both sides' tank MIMs moved by the share of each side's whole
# capacitance that would move its f0 by move. With ideal banks a side's
# MIM holds its fixed part and the bank at code 8, so the fixed part alone
# may go below 0.
proc with_share {record n move} {
    foreach side {side1 side2} {
        if {![dict exists $record load$n $side]} {
            continue
        }
        set parts [dict get $record load$n $side]
        set whole 0.0
        foreach part {device coil wiring bank mim} {
            set whole [expr {$whole + [dict get $parts $part]}]
        }
        set added [expr {$whole * (1.0 / (1.0 + $move) ** 2 - 1.0)}]
        if {[dict get $parts mim] + [dict get $parts bank] + $added <= 0} {
            error "load $n $side: the tank MIM can't lose [format %.2f [expr {-$added * 1e15}]] fF"
        }
        dict set record load$n $side mim [expr {[dict get $parts mim] + $added}]
    }
    return $record
}

# The record with load n's primary moved by move, as the in-circuit check
# reads it: a secant on the share of capacitance asked, by count, because
# the devices at the primary's hot end do not stay put as it moves
proc with_f0 {record corner n move folder} {
    set node [lindex {"" c1 c2} $n]
    set before [side_f0 $record $corner [file join $folder before] $n $node]
    set asked $move
    set tried {}
    for {set step 1} {$step <= 6} {incr step} {
        set moved [with_share $record $n $asked]
        set reached [expr {[side_f0 $moved $corner [file join $folder step-$step] $n $node] / $before - 1}]
        if {abs($reached - $move) < 0.002} {
            return [list $moved $reached]
        }
        lappend tried [list $asked $reached]
        if {[llength $tried] == 1} {
            set asked [expr {$asked * $move / $reached}]
        } else {
            lassign [lindex $tried end-1] a0 r0
            lassign [lindex $tried end] a1 r1
            set asked [expr {$a1 + ($move - $r1) * ($a1 - $a0) / ($r1 - $r0)}]
        }
    }
    error "load $n: the primary's f0 did not reach [format %+.1f [expr {100 * $move}]]% in 6 steps;\
        the last reached [format %+.2f [expr {100 * $reached}]]%"
}

# THE RUNS
set stated [dict create 1 [dict get $record stage1 ic] 2 [dict get $record stage2 ic] 3 [dict get $record stage3 ic]]
set runs {}
lassign [with_currents $record $stated [file join $folder nominal bias]] nominal nominal_currents
dict set runs nominal [dict merge [variant $nominal $typ [file join $folder nominal]] \
    [dict create currents $nominal_currents]]
foreach n {1 2 3} {
    foreach step $steps {
        set name "stage $n [format %+.0f [expr {100 * $step}]]%"
        set work [file join $folder stage$n[format %+.0f [expr {100 * $step}]]]
        set currents $stated
        dict set currents $n [expr {[dict get $stated $n] * (1 + $step)}]
        lassign [with_currents $record $currents [file join $work bias]] moved reached
        dict set runs $name [dict merge [variant $moved $typ $work] [dict create currents $reached]]
    }
}
foreach step {-0.4 -0.3 -0.2 -0.1} {
    set name "all stages [format %+.0f [expr {100 * $step}]]%"
    set work [file join $folder all[format %+.0f [expr {100 * $step}]]]
    set currents [dict map {n ic} $stated {expr {$ic * (1 + $step)}}]
    lassign [with_currents $record $currents [file join $work bias]] moved reached
    dict set runs $name [dict merge [variant $moved $typ $work] [dict create currents $reached]]
}
set f0_reached {}
foreach n {1 2} {
    foreach move $f0_moves {
        set name "load $n f0 [format %+.0f [expr {100 * $move}]]%"
        set work [file join $folder load$n[format %+.0f [expr {100 * $move}]]]
        lassign [with_f0 $nominal $typ $n $move [file join $work f0]] moved reached
        dict set runs $name [dict merge [variant $moved $typ $work] [dict create currents $nominal_currents]]
        dict set f0_reached $name $reached
    }
}

# THE REPORT
proc ghz {f} {
    return [format %.2f [expr {$f * 1e-9}]]
}

lassign [run_name] commit date
set text "# What moves the band's edges

Generated by benches/band_edges.tcl on $date, at commit $commit. Every run is the LNA of the sized record at typ on the schematic, with the record's wiring at each hot end and every bank at code 8, in the rf bench's .sp from 1 to 100 GHz with noise. A stage's current is moved by the sizing's bias search, which sets the sinks' source rppds for the currents asked with the collectors at VCC, and the table gives the currents it reached. A load's f0 is moved by its tank MIMs (the fixed MIM and the bank at code 8), both sides by the same share of their whole capacitance, found by a secant until the primary's f0, read by the in-circuit check, has moved by the step within 0.2%. Load 1's peak is the largest |Z| at stage 1's collector with the load coupled, as the LNA presents it, and its f0 is the primary's resonance with the load uncoupled, where the in-circuit check reads it. Load 2's f0s are those of its primary and its secondary, read the same way.

| run | stage currents | S21 peak | band low | band high | ripple | S11 largest | NF | load 1 peak | load 1 f0 | load 2 f0s |
|---|---|---|---|---|---|---|---|---|---|---|
"
dict for {name run} $runs {
    set currents [join [lmap n {1 2 3} {format %.2f [expr {[dict get $run currents $n] * 1e3}]}] " / "]
    append text [format "| %s | %s mA | %.2f dB | %s GHz | %s GHz | %.2f dB | %.2f dB | %.2f dB | %s GHz (%.0f ohm) | %s GHz | %s / %s GHz |\n" \
        $name $currents [dict get $run s21_peak_db] [format %.2f [dict get $run band_low_ghz]] \
        [format %.2f [dict get $run band_high_ghz]] [dict get $run ripple_db] [dict get $run s11_max_db] \
        [dict get $run nf_28g_db] [ghz [dict get $run peak]] [dict get $run z_peak] [ghz [dict get $run f0]] \
        [ghz [dict get $run f2p]] [ghz [dict get $run f2s]]]
}
append text "\nThe primary's f0 moves reached, each against the nominal run by the in-circuit check:\n\n"
dict for {name reached} $f0_reached {
    append text "- $name: [format %+.2f [expr {100 * $reached}]]%\n"
}

# The low edge's move per run against the nominal, largest first
set low [dict get $runs nominal band_low_ghz]
set moves {}
dict for {name run} $runs {
    if {$name ne "nominal"} {
        lappend moves [list $name [expr {[dict get $run band_low_ghz] - $low}]]
    }
}
append text "\nThe low edge's move against the nominal run, largest first:\n\n"
foreach entry [lsort -real -decreasing -index 1 $moves] {
    lassign $entry name move
    append text "- $name: [format %+.2f $move] GHz\n"
}

# The low edge against the row with every stage's current low
set row 26.5
append text "\nWith every stage's current low the low edge stays below the row's $row GHz down to"
set held ""
foreach step {-0.1 -0.2 -0.3 -0.4} {
    set run [dict get $runs "all stages [format %+.0f [expr {100 * $step}]]%"]
    if {[dict get $run band_low_ghz] >= $row} {
        break
    }
    set held $step
}
if {$held eq ""} {
    append text " none of the steps run: at -10% it lies at\
        [format %.2f [dict get $runs "all stages -10%" band_low_ghz]] GHz.\n"
} else {
    set run [dict get $runs "all stages [format %+.0f [expr {100 * $held}]]%"]
    append text " [format %+.0f [expr {100 * $held}]]%, the furthest step of those run up to which every step holds it, where it lies at\
        [format %.2f [dict get $run band_low_ghz]] GHz with a ripple of [format %.2f [dict get $run ripple_db]] dB.\n"
}
amires::tools::write_file [file join $root reports band_edges.md] $text
puts "wrote [file join $root reports band_edges.md]"
