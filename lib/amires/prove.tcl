namespace eval amires::prove {
    # CASES
    # The first reference's networks (Section II), in SI units. peaks is
    # how many peaks |Z21| has, so that G3 of Z21 is compared where there
    # is one.
    variable cases {
        A1 {load {L1 200e-12 L2 200e-12 C1 140.7e-15 C2 140.7e-15 k 0.18 Q1 10 Q2 10} peaks 2}
        A2 {load {L1 200e-12 L2 200e-12 C1 140.7e-15 C2 140.7e-15 k 0.18 Q1 10 Q2 5} peaks 1}
        B1 {load {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 k 0.15 Q1 12.7 Q2 7.8} peaks 1}
        B2 {load {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 k 0.15 Q1 20 Q2 7.8} peaks 2}
        B3 {load {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 k 0.15 Q1 12.7 Q2 5} peaks 1}
        X1 {load {L1 200e-12 L2 200e-12 C1 150e-15 C2 160e-15 k 0.2 Q1 12.7 Q2 5.2} peaks 1}
    }

    # TOLERANCES
    # Relative, on the model over ngspice. (3) and (6) to (8) assume xi = 1.
    variable tolerances {
        Z11    0.005
        Z21    0.005
        wp1    0.01
        wp2    0.01
        wz2    0.01
        Qp1    0.02
        Qp2    0.02
        Qz2    0.02
        G1_Z11 0.08
        G3_Z11 0.08
        G2_Z11 0.12
        G1_Z21 0.15
        G3_Z21 0.15
    }
    variable equal_tanks 1e-6   ;# |xi - 1| below this is xi = 1

    # .ac in physical units, .pz on L and C times scale
    variable sweep {20000 10e9 60e9}
    variable scale 1e9
}

# Verdict of one comparison as {error pass}, the error relative
proc amires::prove::judge {quantity model measured} {
    variable tolerances
    if {![dict exists $tolerances $quantity]} {
        error "no tolerance for $quantity"
    }
    if {![string is double -strict $model] || ![string is double -strict $measured] || $measured == 0} {
        error "$quantity cannot be compared: model '$model', ngspice '$measured'"
    }
    set error [expr {$model / $measured - 1}]
    return [list $error [expr {abs($error) <= [dict get $tolerances $quantity]}]]
}

# NGSPICE
proc amires::prove::ac_deck {name elements k} {
    variable sweep
    lassign $sweep points start stop
    return "* amires prove $name: the series-loss network in physical units
[amires::network::deck $elements $k]
.control
set wr_singlescale
set wr_vecnames
ac lin $points $start $stop
let z11 = mag(v(p))
let z21 = mag(v(s))
wrdata curves.data z11 z21
.endc
.end
"
}

proc amires::prove::pz_deck {name elements k} {
    variable scale
    return "* amires prove $name: the network with L and C times $scale, for .pz
[amires::network::deck $elements $k $scale]
.control
set numdgt = 12
pz p 0 p 0 cur pz
print all
.endc
.end
"
}

# The curves written by the .ac deck: {frequencies z11 z21}
proc amires::prove::read_curves {path} {
    variable sweep
    if {![file readable $path]} {
        error "$path: no curves from ngspice"
    }
    set lines [split [string trim [amires::tools::read_file $path]] \n]
    if {![regexp {^\s*frequency\s+z11\s+z21\s*$} [lindex $lines 0]]} {
        error "$path: the first line is not 'frequency z11 z21'"
    }
    set frequencies {}
    set z11 {}
    set z21 {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "$path: line $number is not 'frequency z11 z21': $line"
        }
        foreach word $words {
            if {![amires::measure::finite $word]} {
                error "$path: line $number holds '$word', not a number"
            }
        }
        lassign $words f a b
        lappend frequencies $f
        lappend z11 $a
        lappend z21 $b
    }
    if {[llength $frequencies] != [lindex $sweep 0]} {
        error "$path: [llength $frequencies] points, not [lindex $sweep 0]"
    }
    return [list $frequencies $z11 $z21]
}

# Roots printed by .pz, scaled back: {poles zeros}, each a list of {re im}
proc amires::prove::read_roots {text source} {
    variable scale
    set poles {}
    set zeros {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+)\s*$} $line -> kind index value]} {
            set parts [split $value ,]
            if {[llength $parts] != 2 || ![amires::measure::finite [lindex $parts 0]]
                    || ![amires::measure::finite [lindex $parts 1]]} {
                error "$source: ${kind}(${index}) is not 're,im': $value"
            }
            lappend ${kind}s [list [expr {[lindex $parts 0] * $scale}] [expr {[lindex $parts 1] * $scale}]]
        } elseif {[regexp {^\s*(pole|zero)} $line]} {
            error "$source: unread line: [string trim $line]"
        }
    }
    return [list $poles $zeros]
}

# The complex pairs of a list of roots, lowest first: {w Q} each
proc amires::prove::pairs {roots} {
    set pairs {}
    foreach root $roots {
        lassign $root re im
        if {$im > 0} {
            set w [expr {hypot($re, $im)}]
            lappend pairs [list $w [expr {$w / (-2.0 * $re)}]]
        }
    }
    return [lsort -real -index 0 $pairs]
}

# Exactly four poles and three zeros, of which two pole pairs and one
# zero pair: {{wp1 Qp1} {wp2 Qp2} {wz2 Qz2}}
proc amires::prove::roots {name poles zeros} {
    if {[llength $poles] != 4 || [llength $zeros] != 3} {
        error "$name: .pz returned [llength $poles] poles and [llength $zeros] zeros, not 4 and 3"
    }
    set pole_pairs [pairs $poles]
    set zero_pairs [pairs $zeros]
    if {[llength $pole_pairs] != 2 || [llength $zero_pairs] != 1} {
        error "$name: .pz returned [llength $pole_pairs] complex pole pairs and [llength $zero_pairs] zero pairs, not 2 and 1"
    }
    return [list {*}$pole_pairs [lindex $zero_pairs 0]]
}

# {exact measured} of the point where the two differ most, relatively
proc amires::prove::worst {exacts measureds} {
    if {![llength $exacts] || [llength $exacts] != [llength $measureds]} {
        error "[llength $exacts] exact values against [llength $measureds] from ngspice"
    }
    set largest -1
    foreach exact $exacts measured $measureds {
        set error [expr {abs($exact / $measured - 1)}]
        if {$error > $largest} {
            set largest $error
            set pair [list $exact $measured]
        }
    }
    return $pair
}

# ONE CASE
# Lines of the proof for one case and whether every compared line passed
proc amires::prove::case {name spec folder} {
    variable equal_tanks
    set load [dict get $spec load]
    set k [dict get $load k]
    set elements [amires::network::elements $load]
    set model [amires::model::all $load]
    set xi [dict get $model xi]
    set rows {}

    # Exact network against .ac at every point
    set ac [file join $folder $name ac]
    amires::tools::ngspice_log $ac [ac_deck $name $elements $k]
    lassign [read_curves [file join $ac curves.data]] frequencies z11 z21
    set exact11 {}
    set exact21 {}
    foreach f $frequencies {
        lassign [amires::network::z $elements [expr {2 * acos(-1) * $f}]] a b
        lappend exact11 $a
        lappend exact21 $b
    }
    lappend rows [list Z11 {*}[worst $exact11 $z11]]
    lappend rows [list Z21 {*}[worst $exact21 $z21]]

    # Roots of the scaled copy
    set pz [file join $folder $name pz]
    set log [amires::tools::ngspice_log $pz [pz_deck $name $elements $k]]
    lassign [roots $name {*}[read_roots $log [file join $pz run.log]]] p1 p2 z2
    lassign $z2 wz2 qz2
    lappend rows [list wp1 [dict get $model wp1] [lindex $p1 0]]
    lappend rows [list wp2 [dict get $model wp2] [lindex $p2 0]]
    lappend rows [list wz2 [dict get $model wz2] $wz2]

    if {abs($xi - 1) > $equal_tanks} {
        set reason [format "not compared: xi = %.4g, and (3) and (6) to (8) assume xi = 1" $xi]
        foreach quantity {Qp1 Qp2 Qz2 G1_Z11 G3_Z11 G2_Z11 G1_Z21 G3_Z21} {
            lappend rows [list $quantity $reason]
        }
        return [judge_rows $name $rows]
    }
    lappend rows [list Qp1 [dict get $model Qp1] [lindex $p1 1]]
    lappend rows [list Qp2 [dict get $model Qp2] [lindex $p2 1]]
    lappend rows [list Qz2 [dict get $model Qz2] $qz2]

    # Peaks and dip of the .ac curves
    set peaks11 [amires::measure::maxima $z11]
    if {[llength $peaks11] != 2} {
        error "$name: |Z11| of ngspice has [llength $peaks11] peaks, not 2"
    }
    lassign $peaks11 i j
    lappend rows [list G1_Z11 [dict get $model G1_Z11] [lindex $z11 $i]]
    lappend rows [list G3_Z11 [dict get $model G3_Z11] [lindex $z11 $j]]
    lappend rows [list G2_Z11 [dict get $model G2_Z11] [tcl::mathfunc::min {*}[lrange $z11 $i $j]]]

    set peaks21 [amires::measure::maxima $z21]
    if {[llength $peaks21] != [dict get $spec peaks]} {
        error "$name: |Z21| of ngspice has [llength $peaks21] peaks, not [dict get $spec peaks]"
    }
    lappend rows [list G1_Z21 [dict get $model G1_Z21] [lindex $z21 [lindex $peaks21 0]]]
    if {[llength $peaks21] == 2} {
        lappend rows [list G3_Z21 [dict get $model G3_Z21] [lindex $z21 [lindex $peaks21 1]]]
    } else {
        lappend rows [list G3_Z21 "not compared: |Z21| has one peak"]
    }
    return [judge_rows $name $rows]
}

# {lines ok} of a case's rows. A row is {quantity model ngspice}, or
# {quantity reason} where nothing is compared.
proc amires::prove::judge_rows {name rows} {
    variable tolerances
    set lines {}
    set ok 1
    foreach row $rows {
        if {[llength $row] == 2} {
            lappend lines [format "%-3s %-7s %s" $name {*}$row]
            continue
        }
        lassign $row quantity model measured
        lassign [judge $quantity $model $measured] error pass
        set ok [expr {$ok && $pass}]
        lappend lines [format "%-3s %-7s model %-11.5g ngspice %-11.5g error %+8.3f%%  limit %g%%  %s" \
            $name $quantity $model $measured [expr {100 * $error}] \
            [expr {100 * [dict get $tolerances $quantity]}] [expr {$pass ? "pass" : "FAIL"}]]
    }
    return [list $lines $ok]
}

# THE PROOF
# Every case. A Tcl error anywhere is a failed proof with its message.
# Returns {lines ok}.
proc amires::prove::run {folder {cases ""}} {
    if {$cases eq ""} {
        set cases $amires::prove::cases
    }
    set lines {}
    set ok 1
    if {[catch {
        file delete -force $folder
        dict for {name spec} $cases {
            lassign [case $name $spec $folder] case_lines case_ok
            lappend lines {*}$case_lines
            set ok [expr {$ok && $case_ok}]
        }
    } message]} {
        lappend lines "error: $message"
        set ok 0
    }
    lappend lines [expr {$ok ? "PROVE PASS" : "PROVE FAIL"}]
    return [list $lines $ok]
}

# REPORT
proc amires::prove::report {path lines} {
    lassign [amires::tools::run_name] commit date
    set text "# Release 1 proof

Generated by `amires prove --report` (lib/amires/prove.tcl); do not edit.
Run at $commit on $date.

The model is the pole and zero form of the first reference (Section II,
equations (3) to (8), with k = M / sqrt(L1 L2) and G2 derived from (2)
at wz2). The exact |Z11| and |Z21| of the series-loss network are compared
with ngspice .ac at every one of [lindex $amires::prove::sweep 0] points from 10 to 60 GHz (the
largest error is shown), and the roots with .pz on a copy whose L and C
are multiplied by $amires::prove::scale. The error is model over ngspice, less 1.

```
[join $lines \n]
```
"
    amires::tools::write_file $path $text
}
