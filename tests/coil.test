package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc ratio {a b} {
    expr {$a / $b}
}

# A closed octagonal ring of apothem a, as segments
proc ring {a width} {
    set corners [amires::coil::corners $a]
    lappend corners {*}[lrange $corners 0 1]
    return [amires::coil::segments TopMetal2 $width $corners]
}

set design [dict get [amires::record::read [file join $::root designs lna28.sized.tcl]] xfmr1]

# SECOND COMPUTATIONS OF L
test coil-current-sheet {Greenhouse and the current-sheet formula agree within 10% on a 5-turn spiral} -body {
    set segments [amires::coil::spiral_segments TopMetal2 5 5.0 2.0 100.0]
    set greenhouse [amires::coil::inductance $segments $segments]
    set sheet [amires::coil::current_sheet 5 [expr {100 + 2 * 5 * 5 + 2 * 4 * 2}] 100]
    expr {abs([ratio $greenhouse $sheet] - 1) < 0.10}
} -result 1

test coil-loop {a closed one-turn ring is within 5% of a circular loop of equal area} -body {
    # Loop of radius R, round wire of the strip's geometric mean radius
    set a 54.0
    set radius [expr {$a * sqrt(8 * tan(acos(-1) / 8) / acos(-1)) * 1e-6}]
    set gmr [expr {0.2235 * (8.0 + 3.0) * 1e-6}]
    set loop [expr {4e-7 * acos(-1) * $radius * (log(8 * $radius / $gmr) - 2)}]
    set segments [ring $a 8.0]
    expr {abs([ratio [amires::coil::inductance $segments $segments] $loop] - 1) < 0.05}
} -result 1

test coil-corner-closed-form {filaments meeting at 135 degrees: closed form against Neumann's integral} -body {
    set a {TopMetal2 3 0 0 30 0}
    set b {TopMetal2 3 30 0 50 20}
    expr {abs([ratio [amires::coil::pair $a $b] [amires::coil::neumann $a $b]] - 1) < 0.002}
} -result 1

test coil-parallel-closed-form {antiparallel filaments: closed form against Neumann's integral} -body {
    set a {TopMetal2 3 0 0 30 0}
    set b {TopMetal2 3 40 10 10 10}
    set closed [amires::coil::pair $a $b]
    list [expr {$closed < 0}] [expr {abs([ratio $closed [amires::coil::neumann $a $b]] - 1) < 0.01}]
} -result {1 1}

# COUPLING
test coil-k-unequal {k = M / sqrt(L1 L2) with L1 and L2 unequal, in both orders} -body {
    set model [amires::coil::model $design]
    set drawing [amires::coil::xfmr_drawing $design]
    set primary [dict get $drawing windings primary]
    set secondary [dict get $drawing windings secondary]
    set l1 [amires::coil::inductance $primary $primary]
    set l2 [amires::coil::inductance $secondary $secondary]
    set forward [amires::coil::inductance $primary $secondary]
    set backward [amires::coil::inductance $secondary $primary]
    list [expr {abs($l2 / $l1 - 1) > 0.2}] \
        [expr {abs($forward / $backward - 1) < 1e-9}] \
        [expr {abs([dict get $model k] - $forward / sqrt($l1 * $l2)) < 1e-12}] \
        [expr {abs([dict get $model k] - $backward / sqrt($l2 * $l1)) < 1e-12}] \
        [expr {[dict get $model k] > 0.1 && [dict get $model k] < 0.3}]
} -result {1 1 1 1 1}

test coil-primary-inside {a primary inside the two-turn secondary cannot be tuned at k = 0.19} -body {
    # One-turn primary of the record, two 2.5 um rings outside it 40 um away:
    # C2 for xi = 1 is under the secondary's own capacitance to substrate
    set primary [ring 54.0 8.0]
    set secondary [concat [ring 99.25 2.5] [ring 104.25 2.5]]
    set l1 [amires::coil::inductance $primary $primary]
    set l2 [amires::coil::inductance $secondary $secondary]
    set k [expr {[amires::coil::inductance $primary $secondary] / sqrt($l1 * $l2)}]
    set c2 [expr {$l1 * [dict get $design C1] / $l2}]
    list [expr {$k < 0.2}] [expr {$l2 > 8 * $l1}] [expr {$c2 < [amires::coil::substrate_cap $secondary] / 4}]
} -result {1 1 1}

test coil-record-traced {the record's L1, L2 and k are those of the drawn coils} -body {
    set model [amires::coil::model $design]
    list [expr {abs([dict get $model l1] / [dict get $design L1] - 1) < 0.03}] \
        [expr {abs([dict get $model l2] / [dict get $design L2] - 1) < 0.03}] \
        [expr {abs([dict get $model k] / [dict get $design k] - 1) < 0.05}]
} -result {1 1 1}

# LOSS AND CAPACITANCE IN CLOSED FORM
test coil-resistance-dc {a 100 by 10 um TopMetal2 strip is 10 squares of 11 mohm} -body {
    format %.4f [amires::coil::resistance {{TopMetal2 10.0 0 0 100 0}} 0]
} -result 0.1100

test coil-resistance-skin {the same strip at 30 GHz: skin depth 0.528 um on both faces gives x3.018} -body {
    set r [amires::coil::resistance {{TopMetal2 10.0 0 0 100 0}} 30e9]
    expr {abs($r / 0.3320 - 1) < 0.005}
} -result 1

test coil-substrate-cap {the same strip: 1000 um2 at 3.233 aF/um2 and 200 um at 31.175 aF/um} -body {
    format %.3f [expr {[amires::coil::substrate_cap {{TopMetal2 10.0 0 0 100 0}}] * 1e15}]
} -result 9.468

# BAD GEOMETRY
test coil-zero-turns {a coil of zero turns fails} -body {
    set broken $design
    dict set broken secondary turns 0
    amires::coil::xfmr_drawing $broken
} -returnCodes error -match glob -result "secondary: turns must be*"

test coil-negative-width {a coil of negative width fails} -body {
    set broken $design
    dict set broken primary width -8e-6
    amires::coil::xfmr_drawing $broken
} -returnCodes error -match glob -result "primary: width -8 um is under*"

test coil-narrow-width {a width just under the TopMetal2 minimum fails} -body {
    set broken $design
    dict set broken secondary width 1.995e-6
    amires::coil::xfmr_drawing $broken
} -returnCodes error -match glob -result "secondary: width 1.995 um is under the TopMetal2 minimum*"

test coil-secondary-largest {the largest secondary that fits inside the primary is drawn} -body {
    set fitting $design
    set turns [dict get $design secondary turns]
    set width [dict get $design secondary width]
    set pitch [expr {$width + [dict get $design secondary spacing]}]
    set largest [expr {[dict get $design primary diameter] - 2 * $width - 2 * ($turns - 1) * $pitch - 6e-6}]
    dict set fitting secondary diameter [expr {$largest - 0.02e-6}]
    dict exists [amires::coil::xfmr_drawing $fitting] wires
} -result 1

test coil-secondary-too-large {a secondary 0.02 um too large for the primary fails} -body {
    # The outer ring must stay the kit's space plus 1 um inside the primary
    set broken $design
    set turns [dict get $design secondary turns]
    set width [dict get $design secondary width]
    set pitch [expr {$width + [dict get $design secondary spacing]}]
    set largest [expr {[dict get $design primary diameter] - 2 * $width - 2 * ($turns - 1) * $pitch - 6e-6}]
    dict set broken secondary diameter [expr {$largest + 0.02e-6}]
    amires::coil::xfmr_drawing $broken
} -returnCodes error -match glob -result "secondary: its outer ring does not fit*"

test coil-two-turn-primary {the nested transformer takes a one-turn primary only} -body {
    set broken $design
    dict set broken primary turns 2
    amires::coil::xfmr_drawing $broken
} -returnCodes error -match glob -result "primary: a nested transformer has a one-turn primary*"

cleanupTests
