namespace eval amires::size {
    # A side is tuned by count, until its resonance lies within these
    # shares of f0 and Q
    variable tune_steps 30
    variable tune_f0 5e-4
    variable tune_q 2e-3
    # Where the check's measure jumps between two zeros of the phase, as
    # when a sharp load beyond the next stage puts a wiggle on the rest, no
    # MIM may reach f0 within tune_f0. The best step seen is then kept if
    # it lies within the passes' own settling, amires::size::settled and
    # settled_q.
}

# Conductance of the rppd that brings a coil of own Q qc to the tank Q q
# at w, with the devices' conductance g already across the tank. The
# coil's series loss is taken to its parallel form, w l (qc + 1/qc), and
# the tank's inductance to l (1 + 1/qc^2).
proc amires::size::rppd_conductance {name l qc q w g} {
    set total [expr {1.0 / ($q * $w * $l * (1 + 1.0 / ($qc * $qc)))}]
    set coil [expr {1.0 / ($w * $l * ($qc + 1.0 / $qc))}]
    set rest [expr {$total - $coil - $g}]
    if {$rest <= 0} {
        set reached [expr {1.0 / ($w * $l * (1 + 1.0 / ($qc * $qc)) * ($coil + $g))}]
        error "$name: the coil and the devices alone bring the tank to Q = [format %.3g $reached],\
            below the target of [format %.3g $q]"
    }
    return $rest
}

# THE REST OF THE CIRCUIT AT A HOT END
# Rows of 'f g b' over the in-circuit sweep: a constant C and G, or what
# rests_of found in the circuit
proc amires::size::constant_rest {c g} {
    return [lmap f [amires::circuit::frequencies] {list $f $g [expr {[w $f] * $c}]}]
}

# G and B of the rows at f, linear between the rows around it
proc amires::size::rest_at {rest f} {
    if {$f < [lindex $rest 0 0] || $f > [lindex $rest end 0]} {
        error "[amires::tools::spice $f]Hz lies outside the rows of the circuit's admittance"
    }
    set i 1
    while {$i < [llength $rest] - 1 && [lindex $rest $i 0] < $f} {
        incr i
    }
    lassign [lindex $rest $i-1] fa ga ba
    lassign [lindex $rest $i] fb gb bb
    set t [expr {($f - $fa) / ($fb - $fa)}]
    return [list [expr {$ga + $t * ($gb - $ga)}] [expr {$ba + $t * ($bb - $ba)}]]
}

# THE SIDE ON THE SWEEP
# A part is the coil as its inductance l in series with r, the fixed
# capacitance c at the hot end (the coil's own and the wiring), the MIM
# with the bank at code 8 (cvar), the rppd's conductance g, the output
# match's series MIM into the port (match, 0 for none) and the rest of the
# circuit (rest). part_y is the admittance of the part alone at f.
proc amires::size::part_y {part f} {
    variable port
    set w [expr {2 * acos(-1) * $f}]
    dict with part {}
    set d [expr {$r * $r + $w * $w * $l * $l}]
    set yg [expr {$r / $d + $g}]
    set yb [expr {$w * ($c + $cvar) - $w * $l / $d}]
    if {$match > 0} {
        set x [expr {-1.0 / ($w * $match)}]
        set d [expr {$port * $port + $x * $x}]
        set yg [expr {$yg + $port / $d}]
        set yb [expr {$yb - $x / $d}]
    }
    return [list $yg $yb]
}

# Z at each row of the part's rest, as rows of 'f re im'
proc amires::size::side_curve {part} {
    return [lmap row [dict get $part rest] {
        lassign $row f gr br
        lassign [part_y $part $f] yg yb
        list $f {*}[amires::device::div {1.0 0.0} [list [expr {$yg + $gr}] [expr {$yb + $br}]]]
    }]
}

proc amires::size::side_resonance {part} {
    return [amires::circuit::resonance_of [side_curve $part]]
}

# The parallel capacitance of the output match at w
proc amires::size::match_c {part w} {
    variable port
    set c [dict get $part match]
    if {$c <= 0} {
        return 0.0
    }
    set x [expr {1.0 / ($w * $c)}]
    return [expr {$x / ($port * $port + $x * $x) / $w}]
}

# The capacitance at f0 of everything but the coil
proc amires::size::whole_c {part w0} {
    lassign [rest_at [dict get $part rest] [expr {$w0 / (2 * acos(-1))}]] - b
    return [expr {[dict get $part c] + [dict get $part cvar] + $b / $w0 + [match_c $part $w0]}]
}

# THE TUNING
# The MIM and the rppd that put the side's resonance at f0 with the tank
# Q q, by the measure of the in-circuit check. The whole capacitance goes
# as 1 / f0^2 and the whole conductance as 1 / Q, so each step scales
# them; a step that leaves the side further off than the last is halved.
# A Q that the side misses with no rppd is an error. When the count runs
# out, the best step seen is kept if it lies within the passes' settling.
proc amires::size::tune {name part f0 q} {
    variable tune_steps
    variable tune_f0
    variable tune_q
    variable settled
    variable settled_q
    set w0 [w $f0]
    set relax 1.0
    set last Inf
    set best ""
    for {set step 0} {$step < $tune_steps} {incr step} {
        set figures [side_resonance $part]
        set f [dict get $figures f0]
        set reached [dict get $figures Q]
        set off [expr {max(abs($f / $f0 - 1) / $tune_f0, abs($reached / $q - 1) / $tune_q)}]
        if {$off < 1} {
            return [dict merge $part [dict create figures $figures steps [expr {$step + 1}]]]
        }
        if {$best eq "" || $off < [lindex $best 0]} {
            set best [list $off [dict merge $part [dict create figures $figures steps [expr {$step + 1}] loose 1]]]
        }
        if {$off > $last} {
            set relax [expr {$relax / 2}]
        }
        set last $off
        set whole [whole_c $part $w0]
        dict set part cvar [expr {[dict get $part cvar] + $relax * $whole * (($f / $f0) ** 2 - 1)}]
        set g [expr {[dict get $part g] + $relax * $w0 * $whole * (1.0 / $q - 1.0 / $reached)}]
        if {$g < 0} {
            if {[dict get $part g] == 0 && $reached < $q} {
                error "$name: the coil and the circuit alone bring the tank to Q = [format %.3g $reached],\
                    below the target of [format %.3g $q]"
            }
            set g 0.0
        }
        dict set part g $g
    }
    set kept [lindex $best 1]
    set f [dict get $kept figures f0]
    set reached [dict get $kept figures Q]
    if {abs($f / $f0 - 1) < $settled && abs($reached / $q - 1) < $settled_q} {
        return $kept
    }
    error "$name: the tuning did not settle in $tune_steps steps: at best f0 [GHz $f] GHz against [GHz $f0] GHz,\
        Q [format %.3f $reached] against [format %.3f $q]"
}

# The record's side from a tuned part: the devices' capacitance and
# conductance at f0, the coil's own capacitance, the wiring, the bank's
# share of the whole capacitance at f0 (at least the least bank of unit
# MIMs at the kit's smallest side), the MIM that is left and the rppd. A
# side whose MIM falls under the margin is an error.
proc amires::size::sized_side {name part f0 coil wiring banks margin} {
    set w0 [w $f0]
    lassign [rest_at [dict get $part rest] $f0] gdevice b
    set device [expr {$b / $w0}]
    set total [whole_c $part $w0]
    set bank [expr {max([dict get $banks share] * $total, [dict get $banks least])}]
    set mim [expr {[dict get $part cvar] - $bank}]
    if {$mim < $margin * $total} {
        set parts [expr {[dict get $part match] > 0 ? "the devices, the wiring, the coil and the output match" \
            : "the devices, the wiring and the coil"}]
        error "$name: $parts take [format %.1f [expr {($total - [dict get $part cvar]) * 1e15}]] fF\
            of the tank's [format %.1f [expr {$total * 1e15}]] fF, which leaves [format %.1f [expr {$mim * 1e15}]] fF\
            after the bank of [format %.1f [expr {$bank * 1e15}]] fF, less than the margin"
    }
    set g [dict get $part g]
    return [dict create total $total device $device gdevice $gdevice coil $coil wiring $wiring bank $bank mim $mim \
        rppd [expr {$g > 0 ? 1.0 / $g : 0.0}] Q [dict get $part figures Q]]
}

# A first part for a coil of inductance l and own Q qc at f0: the MIM that
# takes the tank to f0 and the rppd of the linear estimate
proc amires::size::first_part {l qc f0 q c rest match} {
    set w0 [w $f0]
    set part [dict create l $l r [expr {$w0 * $l / $qc}] c $c cvar 0.0 g 0.0 match $match rest $rest]
    lassign [rest_at $rest $f0] g0
    set tank [expr {1.0 / ($w0 * $w0 * $l * (1 + 1.0 / ($qc * $qc)))}]
    dict set part cvar [expr {$tank - [whole_c $part $w0]}]
    set need [expr {1.0 / ($q * $w0 * $l * (1 + 1.0 / ($qc * $qc))) - 1.0 / ($w0 * $l * ($qc + 1.0 / $qc)) - $g0}]
    if {[dict get $part match] > 0} {
        set x [expr {1.0 / ($w0 * $match)}]
        set need [expr {$need - $amires::size::port / ($amires::size::port ** 2 + $x * $x)}]
    }
    dict set part g [expr {max(0.0, $need)}]
    return $part
}

# The part of a side of a sized record, with no rest
proc amires::size::part_of {record n side} {
    set load [dict get $record [dict get $record stage$n load]]
    set sized [dict get $record load$n side$side]
    if {$n == 3} {
        set model [dict get [amires::coil::inductor $load] model]
        set l [dict get $model l]
        set qc [dict get $model q]
        set match [dict get $record load3 match]
    } else {
        set model [amires::coil::model $load]
        set l [dict get $model l$side]
        set qc [dict get $model q$side]
        set match 0
    }
    set rppd [dict get $sized rppd]
    return [dict create l $l r [expr {[w [dict get $model f0]] * $l / $qc}] \
        c [expr {[dict get $sized coil] + [dict get $sized wiring]}] \
        cvar [expr {[dict get $sized mim] + [dict get $sized bank]}] g [expr {$rppd > 0 ? 1.0 / $rppd : 0.0}] \
        match $match rest {}]
}
