namespace eval amires::size {
    # Passes of the loads and the match in the circuit, by count, until
    # every side's f0 and the band's centre lie within settled of the
    # record's, and every side's Q within settled_q
    variable most_passes 12
    variable settled 0.005
    variable settled_q 0.03
    # From the third pass on, each side is sized on the mean of the rests of
    # the last two passes. The loads reach each other through the devices'
    # feedback (Cbc), so that a high-Q load 2 moves what stage 1's and
    # stage 3's collectors see; sized on the last rest alone, the passes
    # then swing from one side of the fixed point to the other.
    variable rest_mixing 0.5
}

# The rests of two passes mixed: rows of 'f g b', share of the new
proc amires::size::mixed_rests {new old share} {
    return [dict map {n sides} $new {
        dict map {side rows} $sides {
            lmap row $rows before [dict get $old $n $side] {
                lassign $row f g b
                lassign $before f_old g_old b_old
                if {$f != $f_old} {
                    error "the rests of two passes lie on different frequencies"
                }
                list $f [expr {$share * $g + (1 - $share) * $g_old}] [expr {$share * $b + (1 - $share) * $b_old}]
            }
        }
    }]
}

# The sized record of a result, written and read back
proc amires::size::draft {design_path result path} {
    amires::tools::write_file $path [record_text $design_path $result]
    return [amires::record::sized $path]
}

# Each side of a draft's loads in the circuit, by the in-circuit check's
# measure, with the load's f0 and Q
proc amires::size::placed {draft rows} {
    set figures {}
    set stated [amires::circuit::stated $draft]
    foreach entry $amires::circuit::sides {
        lassign $entry n side
        set reached [amires::circuit::resonance_of [dict get $rows $n $side]]
        dict set figures $n $side [dict create f0 [dict get $reached f0] Q [dict get $reached Q] \
            record_f0 [dict get $stated $n $side f0] record_Q [dict get $stated $n $side Q]]
    }
    return $figures
}

# How far the draft lies from its record at worst: the largest share by
# which a side's f0 or the band's centre is off, and the largest by which
# a side's Q is off
proc amires::size::worst_move {placed ratio} {
    set move [expr {abs($ratio - 1)}]
    set q_move 0.0
    dict for {n sides} $placed {
        dict for {side one} $sides {
            set move [expr {max($move, abs([dict get $one f0] / [dict get $one record_f0] - 1))}]
            set q_move [expr {max($q_move, abs([dict get $one Q] / [dict get $one record_Q] - 1))}]
        }
    }
    return [list $move $q_move]
}

# The runs of a pass, side by side: the in-circuit check in check/ and
# S21 in s21/
proc amires::size::pass_runs {draft corner work} {
    set runs [amires::circuit::side_runs $draft $corner [file join $work check]]
    lappend runs [amires::circuit::s21_run $draft $corner [file join $work s21]]
    return $runs
}

# The LNA's S21 at typ with the record's wiring, from its run in folder:
# its peak, outer -3 dB edges and their geometric mean
proc amires::size::chain {folder} {
    lassign [amires::measure::read_curve [file join $folder s21.data]] frequencies gains
    set chain [amires::measure::band $frequencies $gains]
    dict set chain centre [expr {sqrt([dict get $chain low] * [dict get $chain high])}]
    return $chain
}

# THE PASSES
# Each pass runs the in-circuit check on the last draft and takes S21,
# all six runs at once. When every side sits within settled of its f0 and
# settled_q of its Q, and the band's centre within settled of the
# record's, the draft is the sized record. Otherwise every f0 is scaled
# by the band's correction, the loads are sized again on what the rest of
# the LNA presents at their hot ends, and the match again on those loads,
# keeping its Le while that still reaches the record's S11.
proc amires::size::passes {record design_path folder result corner} {
    variable most_passes
    variable settled
    variable settled_q
    set centre [expr {sqrt([dict get $record lna band low] * [dict get $record lna band high])}]
    variable rest_mixing
    set history {}
    set previous ""
    for {set pass 1} {$pass <= $most_passes} {incr pass} {
        set work [file join $folder pass-$pass]
        set draft [draft $design_path $result [file join $work draft.sized.tcl]]
        amires::tools::ngspice_many [pass_runs $draft $corner $work]
        set rows [amires::circuit::read_sides [file join $work check]]
        set placed [placed $draft $rows]
        set rests [rests_of $draft $rows]
        set measured $rests
        if {$previous ne "" && $pass > 2} {
            set rests [mixed_rests $rests $previous $rest_mixing]
        }
        set previous $measured
        set chain [chain [file join $work s21]]
        set ratio [expr {$centre / [dict get $chain centre]}]
        lassign [worst_move $placed $ratio] move q_move
        lappend history [dict create placed $placed chain $chain ratio $ratio scale [dict get $result scale] \
            le [dict get $result input le L] lg [dict get $result input lg L] match [dict get $result input match] \
            move $move q_move $q_move]
        if {$move < $settled && $q_move < $settled_q} {
            return [dict merge $result [dict create passes $history rests $measured]]
        }
        if {$pass == $most_passes} {
            break
        }
        dict set result scale [expr {[dict get $result scale] * $ratio}]
        dict set result f0s [dict map {n f} [dict get $result f0s] {expr {$f * $ratio}}]
        set sized [loads_in_circuit $record $rests [dict get $result shapes] [dict get $result f0s] \
            [dict get $result stagger q3] [dict get $result share]]
        foreach n {1 2 3} {
            dict set result load$n [dict get $sized $n]
        }
        dict set result banks [bank_sizes $record $result $corner [file join $work banks]]
        set match [amires::match::size [draft $design_path $result [file join $work loads.sized.tcl]] \
            [file join $work match] [dict get $result input le L]]
        dict set result match $match
        dict set result input [sized_input $match]
    }
    error "the loads and the match did not settle in $most_passes passes: in the last, f0 lay\
        [format %.2f [expr {100 * $move}]]% off (against [format %.2f [expr {100 * $settled}]]%) and Q\
        [format %.2f [expr {100 * $q_move}]]% (against [format %.2f [expr {100 * $settled_q}]]%)"
}
