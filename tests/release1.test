package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc within {a b tolerance} {
    expr {abs(double($a) / $b - 1) <= $tolerance}
}

proc case_load {name} {
    return [dict get $amires::prove::cases $name load]
}

# |Z11| and |Z21| of a network at 20,000 points from 10 to 60 GHz
proc network_curves {elements} {
    set frequencies {}
    set z11 {}
    set z21 {}
    for {set i 0} {$i < 20000} {incr i} {
        set f [expr {10e9 + $i * 50e9 / 19999}]
        lassign [amires::network::z $elements [expr {2 * acos(-1) * $f}]] a b
        lappend frequencies $f
        lappend z11 $a
        lappend z21 $b
    }
    return [list $frequencies $z11 $z21]
}

# A piecewise-linear curve through {w z} vertices, sampled at w = 0 .. 100
proc tent {vertices w} {
    foreach a [lrange $vertices 0 end-1] b [lrange $vertices 1 end] {
        lassign $a wa za
        lassign $b wb zb
        if {$w >= $wa && $w <= $wb} {
            return [expr {$za + ($w - $wa) / double($wb - $wa) * ($zb - $za)}]
        }
    }
    error "w = $w is off the tent"
}

proc tent_figures {vertices} {
    set ws {}
    set zs {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend ws [expr {double($i)}]
        lappend zs [tent $vertices $i]
    }
    return [amires::search::features [list tent $vertices] $ws $zs]
}

proc tent_band {figures} {
    return [expr {[dict get $figures band_hz] * 2 * acos(-1)}]
}

# THE MODEL
test model-coupling {k = M / sqrt(L1 L2): 0.18 of 200 pH and 200 pH is 36 pH, and 50 pH of 100 pH and 400 pH is 0.25} -body {
    list [within [amires::model::mutual 0.18 200e-12 200e-12] 36e-12 1e-12] \
        [within [amires::model::coupling 50e-12 100e-12 400e-12] 0.25 1e-12]
} -result {1 1}

test model-g2-derived {G2 from (2) at wz2 is 90.7 ohm at A1, where the printed (8) gives 3.19 ohm, short of 1 / (k^2 sqrt(1 + k))} -body {
    set load [case_load A1]
    set values [amires::model::all $load]
    dict with values {}
    set printed [expr {$wp2 * 200e-12 * (1 - 0.18 ** 2) / $Qz2 / sqrt(1 + (1 - 0.18) / (0.18 ** 2 * $Qp1 ** 2)) \
        / sqrt(1 + (1 + 0.18) / (0.18 ** 2 * $Qp2 ** 2))}]
    list [format %.1f $G2_Z11] [format %.2f $printed] [within [amires::model::g2_closed $load] $G2_Z11 1e-9] \
        [within [expr {$printed / (0.18 ** 2 * sqrt(1.18))}] $G2_Z11 1e-9]
} -result {90.7 3.19 1 1}

test model-poles-equal-tanks {at xi = 1 the poles of (4) are w2 / sqrt(1 + k) and w2 / sqrt(1 - k), the lower first} -body {
    set values [amires::model::all [case_load B1]]
    set w2 [dict get $values w2]
    list [within [dict get $values wp1] [expr {$w2 / sqrt(1.15)}] 1e-9] \
        [within [dict get $values wp2] [expr {$w2 / sqrt(0.85)}] 1e-9]
} -result {1 1}

test model-missing-key {a load without Q2 fails} -body {
    amires::model::all [dict remove [case_load A1] Q2]
} -returnCodes error -result {the load has no Q2}

test model-k-above-one {the k of M / (L1 L2) in SI units, 9e8, fails} -body {
    amires::model::all [dict replace [case_load A1] k 9e8]
} -returnCodes error -result {k of the load must be below 1: 9e8}

test model-not-number {a C1 that is not a number fails} -body {
    amires::model::all [dict replace [case_load A1] C1 140.7f]
} -returnCodes error -result {C1 of the load is not a number: '140.7f'}

test model-unknown-key {a load with an unknown key fails} -body {
    amires::model::all [dict replace [case_load A1] Q3 4]
} -returnCodes error -result {the load has an unknown key Q3}

# THE NETWORK
test network-split-same {with half of each loss in series with the capacitor, |Z11| and |Z21| stay within 2% of the default split from 20 to 40 GHz at every case} -body {
    set off {}
    dict for {name spec} $amires::prove::cases {
        set inductor [amires::network::elements [dict get $spec load]]
        set half [amires::network::elements [dict get $spec load] half]
        for {set f 20e9} {$f <= 40e9} {set f [expr {$f + 50e6}]} {
            set w [expr {2 * acos(-1) * $f}]
            foreach a [amires::network::z $inductor $w] b [amires::network::z $half $w] {
                if {![within $b $a 0.02]} {
                    lappend off $name
                }
            }
        }
    }
    lsort -unique $off
} -result {}

test network-split-model {the half split meets the proof's tolerances for (6) to (8) at every case with xi = 1, so the equations depend only on Q} -body {
    set failed {}
    foreach name {A1 A2 B1 B2 B3} {
        set load [case_load $name]
        set model [amires::model::all $load]
        lassign [network_curves [amires::network::elements $load half]] -> z11 z21
        lassign [amires::measure::maxima $z11] i j
        set measured [dict create G1_Z11 [lindex $z11 $i] G3_Z11 [lindex $z11 $j] \
            G2_Z11 [tcl::mathfunc::min {*}[lrange $z11 $i $j]] G1_Z21 [lindex $z21 [lindex [amires::measure::maxima $z21] 0]]]
        dict for {quantity value} $measured {
            if {![lindex [amires::prove::judge $quantity [dict get $model $quantity] $value] 1]} {
                lappend failed $name-$quantity
            }
        }
    }
    set failed
} -result {}

test network-half-ngspice {the exact |Z11| and |Z21| of the half split agree with ngspice .ac within 0.5% at every point of B1} -body {
    set load [case_load B1]
    set elements [amires::network::elements $load half]
    set folder [file join [scratch] network-half]
    amires::tools::ngspice_log $folder [amires::prove::ac_deck B1 $elements [dict get $load k]]
    lassign [amires::prove::read_curves [file join $folder curves.data]] frequencies z11 z21
    set worst 0
    foreach f $frequencies a $z11 b $z21 {
        lassign [amires::network::z $elements [expr {2 * acos(-1) * $f}]] x y
        set worst [expr {max($worst, abs($x / $a - 1), abs($y / $b - 1))}]
    }
    expr {$worst < 0.005}
} -result 1

test network-unknown-split {an unknown split fails} -body {
    amires::network::elements [case_load A1] capacitor
} -returnCodes error -result {unknown split 'capacitor': inductor or half}

# THE PROOF
# A value just past each tolerance fails, on either side
dict for {quantity tolerance} $amires::prove::tolerances {
    test prove-past-$quantity "a $quantity error just past [expr {100 * $tolerance}]% fails, just within passes" -body {
        set verdicts {}
        foreach factor {1.01 0.99} {
            foreach sign {1 -1} {
                lappend verdicts [lindex [amires::prove::judge $quantity \
                    [expr {100 * (1 + $sign * $factor * $tolerance)}] 100] 1]
            }
        }
        set verdicts
    } -result {0 0 1 1}
}

test prove-worst {the exact row shows the point of the largest error, either sign, in either order} -body {
    list [amires::prove::worst {101 98} {100 100}] [amires::prove::worst {98 101} {100 100}] \
        [amires::prove::worst {99 100} {100 100}]
} -result {{98 100} {98 100} {99 100}}

test prove-worst-garbled {exact values and ngspice values of unequal counts fail} -body {
    amires::prove::worst {1 2} {1}
} -returnCodes error -result {2 exact values against 1 from ngspice}

test prove-unknown-quantity {a quantity with no tolerance fails} -body {
    amires::prove::judge G4_Z11 1 1
} -returnCodes error -result {no tolerance for G4_Z11}

test prove-pz-physical {.pz in physical units gives up at B1 (design review R1), and the case fails} -body {
    set saved $amires::prove::scale
    set amires::prove::scale 1
    set code [catch {amires::prove::case B1 [dict get $amires::prove::cases B1] [file join [scratch] prove-physical]} message]
    set amires::prove::scale $saved
    list $code [string match "*iteration limit*" $message]
} -result {1 1}

test prove-two-poles {the root lines that .pz printed at B1 in physical units, two poles and three zeros, fail the count} -body {
    amires::prove::roots B1 {*}[amires::prove::read_roots {pole(1) = -8.07996994691e+09,1.674599904612e+11
pole(2) = -8.07996994691e+09,-1.67459990461e+11
zero(1) = -1.41441311457e+10,0.000000000000e+00
zero(2) = -1.19399398177e+10,1.812550481044e+11
zero(3) = -1.19399398177e+10,-1.81255048104e+11} pz.log]
} -returnCodes error -result {B1: .pz returned 2 poles and 3 zeros, not 4 and 3}

test prove-real-poles {four real poles are not two pole pairs and fail} -body {
    amires::prove::roots B1 {{-1 0} {-2 0} {-3 0} {-4 0}} {{-1 0} {-2 1} {-2 -1}}
} -returnCodes error -result {B1: .pz returned 0 complex pole pairs and 1 zero pairs, not 2 and 1}

test prove-missing-parameter {a case without Q2 prints its error and PROVE FAIL} -body {
    set cases [dict create A1 [dict create load [dict remove [case_load A1] Q2] peaks 2]]
    lassign [amires::prove::run [file join [scratch] prove-missing] $cases] lines ok
    list $ok [lrange $lines end-1 end]
} -result {0 {{error: the load has no Q2} {PROVE FAIL}}}

test prove-k-without-sqrt {a case with k = M / (L1 L2) in SI units, 9e8, is a Tcl error printed as PROVE FAIL (design review R3)} -body {
    set cases [dict create A1 [dict create load [dict replace [case_load A1] k 9e8] peaks 2]]
    lassign [amires::prove::run [file join [scratch] prove-k] $cases] lines ok
    list $ok [lindex $lines end]
} -result {0 {PROVE FAIL}}

test prove-peak-count {a case whose |Z21| has another count of peaks than stated fails, so G3 of Z21 is never skipped unseen} -body {
    set cases [dict create A1 [dict create load [case_load A1] peaks 1]]
    lassign [amires::prove::run [file join [scratch] prove-peaks] $cases] lines ok
    list $ok [lrange $lines end-1 end]
} -result {0 {{error: A1: |Z21| of ngspice has 2 peaks, not 1} {PROVE FAIL}}}

test prove-roots-garbled {a .pz root that is not 're,im' fails} -body {
    amires::prove::read_roots "pole(1) = -1.1e+01\n" pz.log
} -returnCodes error -result {pz.log: pole(1) is not 're,im': -1.1e+01}

test prove-roots-unread {a pole line in another form fails} -body {
    amires::prove::read_roots "pole(1): -1.1e+01,1.9e2\n" pz.log
} -returnCodes error -result {pz.log: unread line: pole(1): -1.1e+01,1.9e2}

test prove-curves-garbled {a curve line with nan fails} -body {
    set path [file join [scratch] prove-garbled.data]
    amires::tools::write_file $path " frequency z11 z21\n 1e10 nan 2.4\n"
    amires::prove::read_curves $path
} -returnCodes error -match glob -result {*line 2 holds 'nan', not a number}

test prove-curves-short {a curve with fewer points than the sweep fails} -body {
    set path [file join [scratch] prove-short.data]
    amires::tools::write_file $path " frequency z11 z21\n 1e10 14.7 2.4\n"
    amires::prove::read_curves $path
} -returnCodes error -match glob -result {*1 points, not 20000}

# A stand-in for ngspice that prints garbage and writes a garbled curve
proc fake_ngspice {} {
    set folder [file join [scratch] fake-ngspice]
    file mkdir $folder
    set path [file join $folder ngspice]
    amires::tools::write_file $path "#!/bin/sh\necho 'frequency z11 z21' > curves.data\necho '1e10 x y' >> curves.data\necho 'pole(1) = ?'\n"
    file attributes $path -permissions 0755
    return $folder
}

test prove-ngspice-garbled {amires prove with an ngspice that prints garbage exits 1 with PROVE FAIL} -body {
    lassign [run_command env PATH=[fake_ngspice]:/usr/bin:/bin [info nameofexecutable] \
        [file join $::root bin amires] prove] code output
    list $code [lindex [split $output \n] end]
} -result {1 {PROVE FAIL}}

test prove-ngspice-missing {amires prove without ngspice on PATH exits 1 with PROVE FAIL} -body {
    lassign [run_command env PATH=[file join [scratch] no-such-folder] [info nameofexecutable] \
        [file join $::root bin amires] prove] code output
    list $code [lrange [split $output \n] end-1 end]
} -result {1 {{error: ngspice is not on PATH} {PROVE FAIL}}}

test prove-report {the report names its run and holds the lines of the proof} -body {
    set path [file join [scratch] release1.md]
    amires::prove::report $path {{A1  Z11     pass} {PROVE PASS}}
    set text [amires::tools::read_file $path]
    list [regexp {Run at (\S+|no git checkout).* on \d{4}-\d\d-\d\d\.} $text] [string match "*A1  Z11     pass\nPROVE PASS\n*" $text]
} -result {1 1}

# THE SEARCH'S MEASURE
test search-ripple-larger-first {two peaks, the larger first: ripple 20 log(10/5), edges on the outer slopes} -body {
    set figures [tent_figures {{0 1} {30 1} {40 10} {50 5} {60 8} {70 1} {100 1}}]
    set level [expr {10 / sqrt(2)}]
    list [format %.4f [dict get $figures ripple_db]] [dict get $figures peaks] [format %.3f [dict get $figures peak]] \
        [within [tent_band $figures] [expr {60 + (8 - $level) / 7 * 10 - (30 + ($level - 1) / 9 * 10)}] 1e-6]
} -result {6.0206 2 10.000 1}

test search-ripple-larger-second {two peaks, the larger second: the ripple is still over the larger peak} -body {
    set figures [tent_figures {{0 1} {30 1} {40 8} {50 5} {60 10} {70 1} {100 1}}]
    list [format %.4f [dict get $figures ripple_db]] [dict get $figures peaks]
} -result {6.0206 2}

test search-one-peak {one peak has no ripple} -body {
    set figures [tent_figures {{0 1} {40 1} {50 10} {60 1} {100 1}}]
    list [dict get $figures ripple_db] [dict get $figures peaks] [within [tent_band $figures] [expr {2 * 10 * (1 - (10 / sqrt(2) - 1) / 9)}] 1e-6]
} -result {0.0 1 1}

test search-low-bump {a bump below the -3 dB level is no peak of the band} -body {
    set figures [tent_figures {{0 1} {30 1} {40 10} {48 5} {52 6} {55 5.5} {60 8} {70 1} {100 1}}]
    list [format %.4f [dict get $figures ripple_db]] [dict get $figures peaks]
} -result {6.0206 2}

test search-outer-edges {the band runs between the outermost edges, across a dip below the -3 dB level} -body {
    set figures [tent_figures {{0 1} {30 1} {40 10} {50 3} {60 9} {65 4} {70 8} {80 1} {100 1}}]
    set level [expr {10 / sqrt(2)}]
    list [format %.4f [dict get $figures ripple_db]] [dict get $figures peaks] \
        [within [tent_band $figures] [expr {70 + (8 - $level) / 7 * 10 - (30 + ($level - 1) / 9 * 10)}] 1e-6]
} -result {10.4576 3 1}

test search-peak-between-samples {a peak above the -3 dB level whose samples are all below it is in the band, and the high edge lies past it} -body {
    set figures [tent_figures {{0 1} {30 1} {40 10} {50 5} {60 7.0} {60.5 7.2} {61 7.0} {70 1} {100 1}}]
    set level [expr {10 / sqrt(2)}]
    list [format %.4f [dict get $figures ripple_db]] [dict get $figures peaks] \
        [within [tent_band $figures] [expr {60.5 + (7.2 - $level) / 0.4 - (30 + ($level - 1) / 9 * 10)}] 1e-6]
} -result {6.0206 2 1}

test search-end-of-sweep {a curve whose largest value is at its end fails} -body {
    tent_figures {{0 1} {100 10}}
} -returnCodes error -result {the largest |Z| lies at an end of the sweep}

test search-edge-outside {a curve whose low edge is outside the sweep fails} -body {
    tent_figures {{0 9} {50 10} {100 1}}
} -returnCodes error -result {the curve starts within 3 dB of its peak, so its low edge lies below the sweep}

test search-garbled {a value that is not a number fails} -body {
    amires::search::features {tent {{0 1} {100 1}}} {1 2 3} {1 nan 1}
} -returnCodes error -result {|Z| is not a finite number: 'nan'}

# THE SEARCH
test search-ngspice-gbw {GBW, ripple and band of the search at k = 0.2 and Q2 = 5.2 agree with ngspice .ac at 20,000 points within 0.5% and 0.05 dB} -body {
    set load {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 k 0.2 Q1 12.7 Q2 5.2}
    set folder [file join [scratch] search-ngspice]
    amires::tools::ngspice_log $folder [amires::prove::ac_deck search [amires::network::elements $load] 0.2]
    lassign [amires::prove::read_curves [file join $folder curves.data]] frequencies z11 z21
    set search [amires::search::load_figures $load]
    set result {}
    foreach name {Z11 Z21} curve [list $z11 $z21] {
        set measured [amires::measure::band $frequencies $curve]
        set gbw [expr {[dict get $measured peak] * [dict get $measured band]}]
        lappend result [within [dict get $search $name gbw] $gbw 0.005] \
            [within [dict get $search $name band_hz] [dict get $measured band] 0.005] \
            [expr {abs([dict get $search $name ripple_db] - [dict get $measured ripple]) < 0.05}]
    }
    set result
} -result {1 1 1 1 1 1}

test search-high-q {with Q1 = Q2 = 200 and k = 0.02, whose peaks are narrower than the first sweep's spacing, the search's GBW and ripple agree with 40,000 samples of the exact network within 0.5% and 0.05 dB} -body {
    set load {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 Q1 200 Q2 200 k 0.02}
    set search [amires::search::load_figures $load]
    set elements [amires::network::elements $load]
    set frequencies {}
    set z11 {}
    set z21 {}
    for {set i 0} {$i < 40000} {incr i} {
        set f [expr {20e9 + $i * 1e6}]
        lassign [amires::network::z $elements [expr {2 * acos(-1) * $f}]] a b
        lappend frequencies $f
        lappend z11 $a
        lappend z21 $b
    }
    set result {}
    foreach name {Z11 Z21} curve [list $z11 $z21] {
        set measured [amires::measure::band $frequencies $curve]
        lappend result [within [dict get $search $name gbw] [expr {[dict get $measured peak] * [dict get $measured band]}] 0.005] \
            [expr {abs([dict get $search $name ripple_db] - [dict get $measured ripple]) < 0.05}]
    }
    set result
} -result {1 1 1 1}

test search-paper-k {at k = 0.2 the search picks Q2 of 5.0 to 5.1 for Z11 and 8.0 to 8.1 for Z21, each within 4 dB of ripple, Z11 with the larger GBW} -body {
    set result [amires::search::run {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 Q1 12.7} 0.2 4]
    set z11 [dict get $result best Z11]
    set z21 [dict get $result best Z21]
    list [expr {[dict get $z11 Q2] >= 5.0 && [dict get $z11 Q2] <= 5.1}] \
        [expr {[dict get $z21 Q2] >= 8.0 && [dict get $z21 Q2] <= 8.1}] \
        [expr {[dict get $z11 ripple_db] <= 4 && [dict get $z21 ripple_db] <= 4}] \
        [expr {[dict get $z11 gbw] > [dict get $z21 gbw]}] [dict get $result points]
} -result {1 1 1 1 299}

test search-fast-cold-q {design review S4 on the exact network at k = 0.2: Z11's ripple is 4.27 dB at Q1 = 12.7 and Q2 = 5.2, 4.69 dB with Q1 x1.97, and with both Qs x1.97 the upper peak is under the -3 dB level and the band breaks to 1.63 GHz} -body {
    set base {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 k 0.2}
    set result {}
    foreach {q1 q2} {12.7 5.2 25.019 5.2 25.019 10.244} {
        set figures [dict get [amires::search::load_figures [dict merge $base [dict create Q1 $q1 Q2 $q2]]] Z11]
        lappend result [format %.2f [dict get $figures ripple_db]] [dict get $figures peaks]
    }
    lappend result [format %.2f [expr {[dict get $figures band_hz] / 1e9}]]
} -result {4.27 2 4.69 2 0.00 1 1.63}

test search-better {the larger GBW within the ripple limit wins in either order, and a larger GBW past the limit never does} -body {
    set low {gbw 2 ripple_db 3}
    set high {gbw 3 ripple_db 3}
    set rippled {gbw 5 ripple_db 4.01}
    list [amires::search::better $low $high 4] [amires::search::better $high $low 4] \
        [amires::search::better {} $low 4] [amires::search::better $high $rippled 4] [amires::search::better {} $rippled 4]
} -result {1 0 1 0 0}

test search-no-point {a ripple limit that no point meets fails} -body {
    amires::search::run {L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 Q1 3} 0.2 -1
} -returnCodes error -result {no point of the grid has a Z11 ripple within -1 dB}

test search-command {amires search prints both loads, grid and refined, and their ratio} -body {
    lassign [amires_run search --k 0.3 --Q1 2] code output
    set lines [split $output \n]
    list $code [llength $lines] [regexp {^GBW of Z11 over Z21: [0-9.]+$} [lindex $lines end]]
} -result {0 7 1}

test search-command-option {amires search with an unknown option prints the usage and exits 2} -body {
    lindex [amires_run search --Q3 4] 0
} -result 2

cleanupTests
