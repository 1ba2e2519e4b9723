namespace eval amires::search {
    variable points 241         ;# log-spaced points of the first sweep
    variable span 3.0           ;# the sweep runs from w0 / span to w0 span
    variable steps 48           ;# golden-section and bisection steps on a feature
    variable refinements 30     ;# golden-section steps in Q2
    variable phi [expr {(sqrt(5) - 1) / 2}]
}

# FIGURES OF ONE CURVE
# Gpeak is the largest |Z|, BW the distance between the outermost
# frequencies where |Z| is 3 dB below Gpeak, and the ripple the larger of
# two neighbouring peaks over the least |Z| between them, in dB. A peak
# below the -3 dB level is not in the band. The curve is sampled at the
# given w, and every feature is then refined on the command, which returns
# |Z| at w.
proc amires::search::features {command ws zs} {
    set n [llength $zs]
    if {$n < 3 || $n != [llength $ws]} {
        error "a curve needs at least 3 points and one |Z| per w"
    }
    foreach z $zs {
        if {![string is double -strict $z] || $z != $z || $z < 0 || $z == Inf} {
            error "|Z| is not a finite number: '$z'"
        }
    }

    # Peaks, refined
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $zs $i] > [lindex $zs $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $n - 1} {
        error "the largest |Z| lies at an end of the sweep"
    }
    set maxima {}
    foreach i [amires::measure::maxima $zs] {
        lassign [golden $command [lindex $ws [expr {$i - 1}]] [lindex $ws [expr {$i + 1}]] 1] w z
        lappend maxima [list $i $w $z]
    }
    set peak 0.0
    foreach maximum $maxima {
        if {[lindex $maximum 2] > $peak} {
            lassign $maximum -> peak_w peak
        }
    }
    set level [expr {$peak / sqrt(2)}]

    set kept {}
    foreach maximum $maxima {
        if {[lindex $maximum 2] >= $level} {
            lappend kept $maximum
        }
    }

    # Outermost edges. A peak in the band can rise above the level between
    # two samples that are below it, so the edge is then sought from the
    # refined peak.
    lassign [amires::measure::outer $zs $level] first last
    lassign [lindex $kept 0] i w
    if {$first <= $i} {
        set low [crossing $command [lindex $ws [expr {$first - 1}]] [lindex $ws $first] $level]
    } else {
        set low [crossing $command [lindex $ws [expr {$i - 1}]] $w $level]
    }
    lassign [lindex $kept end] i w
    if {$last >= $i} {
        set high [crossing $command [lindex $ws $last] [lindex $ws [expr {$last + 1}]] $level]
    } else {
        set high [crossing $command $w [lindex $ws [expr {$i + 1}]] $level]
    }

    # Ripple between neighbouring peaks in the band
    set ripple 0.0
    foreach a [lrange $kept 0 end-1] b [lrange $kept 1 end] {
        lassign $a i -> za
        lassign $b j -> zb
        set least $i
        for {set m $i} {$m <= $j} {incr m} {
            if {[lindex $zs $m] < [lindex $zs $least]} {
                set least $m
            }
        }
        lassign [golden $command [lindex $ws [expr {$least - 1}]] [lindex $ws [expr {$least + 1}]] -1] -> dip
        set ripple [expr {max($ripple, 20 * log10(max($za, $zb) / $dip))}]
    }
    set pi2 [expr {2 * acos(-1)}]
    set band [expr {($high - $low) / $pi2}]
    return [dict create peak $peak peak_hz [expr {$peak_w / $pi2}] low_hz [expr {$low / $pi2}] \
        high_hz [expr {$high / $pi2}] band_hz $band ripple_db $ripple peaks [llength $kept] \
        gbw [expr {$peak * $band}]]
}

# Golden-section search for the largest (sense 1) or least (sense -1)
# value of the command on [a, b], by count
proc amires::search::golden {command a b sense {count ""}} {
    variable steps
    variable phi
    if {$count eq ""} {
        set count $steps
    }
    set c [expr {$b - $phi * ($b - $a)}]
    set d [expr {$a + $phi * ($b - $a)}]
    set fc [expr {$sense * [{*}$command $c]}]
    set fd [expr {$sense * [{*}$command $d]}]
    for {set step 0} {$step < $count} {incr step} {
        if {$fc > $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $phi * ($b - $a)}]
            set fc [expr {$sense * [{*}$command $c]}]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $phi * ($b - $a)}]
            set fd [expr {$sense * [{*}$command $d]}]
        }
    }
    return [expr {$fc > $fd ? [list $c [expr {$sense * $fc}]] : [list $d [expr {$sense * $fd}]]}]
}

# Bisection for the w in [a, b] where the command crosses level, by count
proc amires::search::crossing {command a b level} {
    variable steps
    set below [expr {[{*}$command $a] < $level}]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($a + $b) / 2}]
        if {([{*}$command $middle] < $level) == $below} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [expr {($a + $b) / 2}]
}

# FIGURES OF A LOAD
# Both |Z11| and |Z21| of the exact network, on one sweep about the tanks'
# mean resonance
proc amires::search::load_figures {load {split inductor}} {
    variable points
    variable span
    set values [amires::network::values [amires::network::elements $load $split]]
    set tanks [amires::model::tanks $load]
    set w0 [expr {sqrt([dict get $tanks w1] * [dict get $tanks w2])}]
    set ratio [expr {$span ** (2.0 / ($points - 1))}]
    set ws {}
    set z11 {}
    set z21 {}
    for {set i 0} {$i < $points} {incr i} {
        set w [expr {$w0 / $span * $ratio ** $i}]
        lassign [amires::network::impedance {*}$values $w] a b
        lappend ws $w
        lappend z11 $a
        lappend z21 $b
    }
    return [dict create \
        Z11 [features [list amires::search::one $values 0] $ws $z11] \
        Z21 [features [list amires::search::one $values 1] $ws $z21]]
}

proc amires::search::one {values which w} {
    return [lindex [amires::network::impedance {*}$values $w] $which]
}

# SEARCH
# The largest GBW of Z11 and of Z21 with the ripple within limit: a grid
# over k and Q2, then golden-section steps in Q2 about each best point.
# base holds L1 L2 C1 C2 Q1, and ks is the list of k to try.
proc amires::search::run {base ks limit} {
    variable refinements
    set q1 [dict get $base Q1]
    set count [expr {int(floor(($q1 - 1) / 0.05 + 1e-9))}]
    set best [dict create Z11 {} Z21 {}]
    set evaluated 0
    foreach k $ks {
        for {set j 0} {$j <= $count} {incr j} {
            set q2 [expr {1 + $j * 0.05}]
            set figures [load_figures [dict merge $base [dict create k $k Q2 $q2]]]
            incr evaluated
            foreach name {Z11 Z21} {
                set these [dict get $figures $name]
                if {[better [dict get $best $name] $these $limit]} {
                    dict set best $name [dict merge [dict create k $k Q2 $q2] $these]
                }
            }
        }
    }
    set grid $best

    # Refinement in Q2
    foreach name {Z11 Z21} {
        set chosen [dict get $grid $name]
        if {$chosen eq ""} {
            error "no point of the grid has a $name ripple within $limit dB"
        }
        set k [dict get $chosen k]
        set a [expr {max(1.0, [dict get $chosen Q2] - 0.05)}]
        set b [expr {min($q1, [dict get $chosen Q2] + 0.05)}]
        set score [list amires::search::score $base $k $name $limit]
        lassign [golden $score $a $b 1 $refinements] q2
        incr evaluated [expr {2 + $refinements}]
        set figures [dict get [load_figures [dict merge $base [dict create k $k Q2 $q2]]] $name]
        if {[better $chosen $figures $limit]} {
            dict set best $name [dict merge [dict create k $k Q2 $q2] $figures]
        }
    }
    return [dict create grid $grid best $best points $evaluated]
}

# Whether the candidate's figures beat the best so far: a ripple within
# limit and a larger GBW
proc amires::search::better {best candidate limit} {
    if {[dict get $candidate ripple_db] > $limit} {
        return 0
    }
    return [expr {$best eq "" || [dict get $candidate gbw] > [dict get $best gbw]}]
}

# GBW with the ripple within limit, else -1
proc amires::search::score {base k name limit q2} {
    set figures [dict get [load_figures [dict merge $base [dict create k $k Q2 $q2]]] $name]
    if {[dict get $figures ripple_db] > $limit} {
        return -1
    }
    return [dict get $figures gbw]
}

# The grid in k of the plan
proc amires::search::k_grid {} {
    set ks {}
    for {set i 0} {$i <= 70} {incr i} {
        lappend ks [expr {0.05 + $i * 0.005}]
    }
    return $ks
}

# TABLE
# Lines of a search's result, as amires search prints them
proc amires::search::table {base ks limit result} {
    set lines {}
    set spread [expr {[llength $ks] > 1 ? "k [lindex $ks 0] to [lindex $ks end]" : "k [lindex $ks 0]"}]
    lappend lines [format "L1 %s L2 %s C1 %s C2 %s Q1 %g, %s, Q2 1 to Q1, ripple within %g dB, %d points" \
        [amires::tools::spice [dict get $base L1]] [amires::tools::spice [dict get $base L2]] \
        [amires::tools::spice [dict get $base C1]] [amires::tools::spice [dict get $base C2]] \
        [dict get $base Q1] $spread $limit [dict get $result points]]
    lappend lines [format "%-5s %-7s %-6s %-7s %-10s %-8s %-10s %s" load step k Q2 "Gpeak ohm" "BW GHz" \
        "ripple dB" "GBW ohm GHz"]
    foreach step {grid best} {
        foreach name {Z11 Z21} {
            set figures [dict get $result $step $name]
            lappend lines [format "%-5s %-7s %-6.3f %-7.3f %-10.2f %-8.3f %-10.3f %.1f" $name \
                [expr {$step eq "best" ? "refined" : "grid"}] [dict get $figures k] [dict get $figures Q2] \
                [dict get $figures peak] [expr {[dict get $figures band_hz] / 1e9}] \
                [dict get $figures ripple_db] [expr {[dict get $figures gbw] / 1e9}]]
        }
    }
    lappend lines [format "GBW of Z11 over Z21: %.3f" \
        [expr {[dict get $result best Z11 gbw] / [dict get $result best Z21 gbw]}]]
    return $lines
}
