namespace eval amires::size {
    # Rounds of a tank's capacitance against its drawn coil, and passes of
    # the first sizing on the devices' two-ports
    variable capacitance_rounds 8
    variable passes 3
}

# The tank capacitance to aim at: the fixed part over what the bank and
# the margin leave, with room for the geometry search's tolerance in L
proc amires::size::aim {fixed share margin} {
    variable tolerance
    return [expr {$fixed / (1 - $share - $margin) * (1 + [dict get $tolerance L1])}]
}

# THE STAGES
# Each stage's load on rest, the rest of the circuit at its hot end as
# rows of 'f g b'. The stage-3 tank has the record's resistance at
# resonance, so its capacitance is Q / (w rtank); the output match takes
# its share of the tank's conductance and the rppd the rest.
proc amires::size::stage3 {record rest f0 q bank} {
    set block [dict get $record stage3]
    set margin [dict get $record lna bank margin]
    set w0 [w $f0]
    set wiring [dict get $block wiring C1]
    set total [expr {$q / ($w0 * [dict get $block rtank])}]
    set target [expr {1.0 / ($w0 ** 2 * $total)}]
    set found [inductor [dict get $record geometry inductor] $f0 $target]
    set model [dict get $found model]
    set l [dict get $model l]
    set qc [dict get $model q]
    set tank [expr {1.0 / ($q * $w0 * $l * (1 + 1.0 / $qc ** 2))}]
    set output [expr {[dict get $block output] * $tank}]
    set match [output_match [expr {1.0 / $output}] $w0]
    set coil [expr {[dict get $model csub] / 2.0}]
    set part [first_part $l $qc $f0 $q [expr {$coil + $wiring}] $rest [dict get $match series]]
    set part [tune "stage 3" $part $f0 $q]
    set side1 [sized_side "stage 3" $part $f0 $coil $wiring $bank $margin]
    dict set side1 output [expr {1.0 / $output}]
    dict set side1 match [dict get $match series]
    return [dict create kind inductor name [dict get $block load] f0 $f0 L $l Q [dict get $side1 Q] \
        C [dict get $side1 total] target $target found $found side1 $side1]
}

# The transformer form of a Z11 stage
proc amires::size::form_of {record n} {
    set name transformer
    if {[dict exists $record stage$n form]} {
        set name [dict get $record stage$n form]
    }
    return [dict get $record geometry $name]
}

# A Z11 load of stage n on the rests of its primary and its secondary.
# The coil's own capacitance depends on the drawing, so the geometry is
# searched again until it moves by less than 0.05 fF, by count.
proc amires::size::stage_z11 {record rest rest2 n f0 engine bank} {
    variable capacitance_rounds
    set block [dict get $record stage$n]
    set margin [dict get $record lna bank margin]
    set form [form_of $record $n]
    set margin1 [expr {[dict exists $form margin] ? [dict get $form margin] : $margin}]
    set w0 [w $f0]
    lassign [rest_at $rest $f0] - b
    set cdevice [expr {$b / $w0}]
    set k [dict get $engine k]
    set wiring1 [dict get $block wiring C1]
    set wiring2 [dict get $block wiring C2]

    # A first guess of the primary's own capacitance: xfmr1's first drawing
    set coil1 16e-15
    set start ""
    for {set round 0} {$round < $capacitance_rounds} {incr round} {
        set total [aim [expr {$cdevice + $wiring1 + $coil1}] [dict get $bank share] $margin1]
        set targets [dict create L1 [expr {1.0 / ($w0 ** 2 * $total)}] k $k]
        dict set targets L2 [expr {[dict get $form ratio] * [dict get $targets L1]}]
        set found [transformer $form $f0 $targets $start]
        set start [lmap part {primary secondary secondary} key {diameter diameter width} {
            dict get $found geometry $part $key
        }]
        set drawn [expr {[dict get $found model csub1] / 2.0}]
        if {abs($drawn - $coil1) < 0.05e-15} {
            break
        }
        set coil1 $drawn
    }
    set model [dict get $found model]
    set coil1 [expr {[dict get $model csub1] / 2.0}]
    set coil2 [expr {[dict get $model csub2] / 2.0}]
    set primary [first_part [dict get $model l1] [dict get $model q1] $f0 [dict get $block Q1] \
        [expr {$coil1 + $wiring1}] $rest 0]
    set primary [tune "stage $n primary" $primary $f0 [dict get $block Q1]]
    set secondary [first_part [dict get $model l2] [dict get $model q2] $f0 [dict get $engine Q2] \
        [expr {$coil2 + $wiring2}] $rest2 0]
    set secondary [tune "stage $n secondary" $secondary $f0 [dict get $engine Q2]]
    set side1 [sized_side "stage $n primary" $primary $f0 $coil1 $wiring1 $bank $margin1]
    set side2 [sized_side "stage $n secondary" $secondary $f0 $coil2 $wiring2 $bank $margin]
    return [dict create kind z11 name [dict get $block load] f0 $f0 L1 [dict get $model l1] L2 [dict get $model l2] \
        k [dict get $model k] Q1 [dict get $side1 Q] Q2 [dict get $side2 Q] C1 [dict get $side1 total] \
        C2 [dict get $side2 total] targets $targets found $found side1 $side1 side2 $side2]
}

# THE FIRST SIZING, ON THE DEVICES' TWO-PORTS
# From the output back, because each load's capacitance holds the Miller
# part of the stage after it. Each stage's collector side depends on the
# load before it, so the loads are sized again with the sources of the
# last pass, a fixed number of times. Stage 1's base is taken at AC
# ground: its two-port has no Le, and the passes in the circuit take the
# match and Le as they are.
proc amires::size::loads {record admittance shapes f0s q3 share} {
    variable passes
    set sized {}
    set sources [dict create 1 {} 2 {} 3 {}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$pass} {
            foreach n {2 3} {
                dict set sources $n [source_of $record $sized $n [dict get $f0s $n]]
            }
        }
        foreach n {3 2 1} {
            set next [expr {$n < 3 ? [dict get $sized [expr {$n + 1}]] : ""}]
            set parts [hot_end $admittance $n [dict get $f0s $n] [dict get $sources $n] $next]
            set rest [constant_rest [expr {[dict get $parts cout] + [dict get $parts cin]}] \
                [expr {[dict get $parts gout] + [dict get $parts gin]}]]
            if {$n == 3} {
                set load [stage3 $record $rest [dict get $f0s 3] $q3 [dict get $share 3]]
            } else {
                set load [stage_z11 $record $rest [constant_rest 0.0 0.0] $n [dict get $f0s $n] \
                    [dict get $shapes $n] [dict get $share $n]]
            }
            dict set sized $n [dict merge $load [dict create parts $parts]]
        }
    }
    return $sized
}

# THE SIZING IN THE CIRCUIT
# Each load on what the LNA presents at its hot ends, as rests_of found it
# on the last draft
proc amires::size::loads_in_circuit {record rests shapes f0s q3 share} {
    set sized [dict create 3 [stage3 $record [dict get $rests 3 1] [dict get $f0s 3] $q3 [dict get $share 3]]]
    foreach n {2 1} {
        dict set sized $n [stage_z11 $record [dict get $rests $n 1] [dict get $rests $n 2] $n [dict get $f0s $n] \
            [dict get $shapes $n] [dict get $share $n]]
    }
    return $sized
}

# The input's coils before the match is sized: Le at the middle of the
# record's range, for the bias search, and no match. Le's DC resistance is
# under 0.5 ohm, so the bias hardly depends on which Le is kept.
proc amires::size::first_input {record} {
    set input [dict get $record input]
    set f0 [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]
    set values [amires::match::le_values $input]
    set found [inductor [amires::match::form $input] $f0 [lindex $values [expr {[llength $values] / 2}]]]
    set coil [dict create f0 $f0 L [dict get $found model l] found $found]
    return [dict create le $coil lg $coil match {cin 0 cbase 0}]
}

# The input's coils and MIMs as the match sizing chose them
proc amires::size::sized_input {match} {
    set f0 [dict get $match f0]
    set chosen [dict get $match chosen]
    set le [dict get $chosen le]
    set lg [dict get $match lg]
    return [dict create le [dict create f0 $f0 L [dict get $le model l] found $le] \
        lg [dict create f0 $f0 L [dict get $lg model l] found $lg] \
        match [dict create cin [dict get $chosen cin] cbase [dict get $chosen cbase]]]
}
